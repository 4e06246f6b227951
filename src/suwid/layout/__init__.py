# Slicer layout
