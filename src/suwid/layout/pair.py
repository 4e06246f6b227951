# Common-centroid input pair

import klayout.db as db

from ..slicer import Device, SizesError
from . import pcells
from .rows import Placed

PAIR = ("M1A", "M1B")
DUMMIES = ("M1DA", "M1DB")
DUMMY_FINGERS = 2


def check(devices: dict[str, Device]) -> None:
    """The pair must be matched and even, and each dummy finger must equal a pair finger."""
    first, second = (devices[name] for name in PAIR)
    if (first.width, first.length, first.fingers) != (second.width, second.length, second.fingers):
        raise SizesError(f"pair {first.name}/{second.name}: w, l and ng must agree, not {first.width:g}/{first.length:g}/"
                         f"{first.fingers} and {second.width:g}/{second.length:g}/{second.fingers}")
    if first.fingers % 2:
        raise SizesError(f"pair {first.name}/{second.name}: ng = {first.fingers} must be even, for two rows")
    for dummy in (devices[name] for name in DUMMIES):
        if (dummy.gate, dummy.source) != (first.bulk, first.source):
            raise SizesError(f"dummy {dummy.name}: gate {dummy.gate} and source {dummy.source} must be the pair's bulk "
                             f"{first.bulk} and tail {first.source}")
        if dummy.fingers != DUMMY_FINGERS:
            raise SizesError(f"dummy {dummy.name}: ng = {dummy.fingers} must be {DUMMY_FINGERS}, one finger at an end of each pair row")
        if abs(dummy.finger_width - first.finger_width) > 1e-6 or abs(dummy.length - first.length) > 1e-6:
            raise SizesError(f"dummy {dummy.name}: finger {dummy.finger_width:g} x {dummy.length:g} um must equal "
                             f"the pair's finger {first.finger_width:g} x {first.length:g} um")


def order(fingers: int, flipped: bool) -> list[int]:
    """Which pair device (0 or 1) each inner finger of a row belongs to: ABBA, ABBAABBA, ABBAAB and so on.

    Neighbours share their drain in twos, so every drain strip between two fingers serves one device.
    """
    return [((index + 1) // 2 + flipped) % 2 for index in range(fingers)]


def row_nets(first: Device, second: Device, fingers: int, flipped: bool) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """Strip and gate nets of one row, dummies included: strips tail, drain, tail, drain, ... , tail.

    The dummies' outer strips sit on the tail, not on vss. An off dummy between a drain and vss leaked
    1.2 uA at ff_hot, and in power-down it was the main path from the loads to ground.
    """
    pair = (first, second)
    owners = [pair[index] for index in order(fingers, flipped)]
    inner = [owners[min(index, fingers - 1)].drain if index % 2 == 0 else first.source for index in range(fingers + 1)]
    strips = (first.source, *inner, first.source)
    gates = (first.bulk, *(owner.gate for owner in owners), first.bulk)
    return strips, gates


def rows(layout: db.Layout, devices: dict[str, Device], ring_space: float = 0.5) -> list[Placed]:
    """The pair's two rows, ABBA over BAAB, each one PCell with half of each device and a dummy finger at either end.

    The dummies' gates join the tie ring ring_space um beside the rows on Metal1.
    """
    check(devices)
    first, second = (devices[name] for name in PAIR)
    fingers = first.fingers
    total = fingers + DUMMY_FINGERS
    transistor = pcells.transistor(layout, first.name, "nmos", first.finger_width * total, first.length, total)
    found = []
    for flipped in (False, True):
        strips, gates = row_nets(first, second, fingers, flipped)
        found.append(Placed(transistor, 0.0, strips, gates, joined=False, ring_space=ring_space, ring=first.bulk))
    return found
