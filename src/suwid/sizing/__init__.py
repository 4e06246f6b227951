# Sizing of the project's blocks from their spec files
