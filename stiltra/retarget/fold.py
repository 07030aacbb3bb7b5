from dataclasses import dataclass
from enum import Enum


class FoldError(ValueError):
    pass


class Need(Enum):
    """The finger-count parity that a device's place in its chain asks for."""
    FREE = "free"
    ODD = "odd"
    EVEN = "even"


@dataclass(frozen=True)
class Device:
    """A device of a chain as drawn, with its parallel fingers merged.

    left is the net at its left end and other its second diffusion net. A
    device drawn with an even number of fingers has left at both ends and
    other inside.
    """
    name: str
    gate: str
    left: str
    other: str
    fingers: int

    @property
    def right(self):
        return self.left if self.fingers % 2 == 0 else self.other

    def opposite(self, net):
        return self.other if net == self.left else self.left


@dataclass(frozen=True)
class Chain:
    """Devices along one diffusion strip, left to right, and the nets between them."""
    terminals: tuple
    devices: tuple


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    width: int


@dataclass(frozen=True)
class Fold:
    device: str
    target: int
    widths: tuple
    need: Need
    split: bool

    @property
    def fingers(self):
        return len(self.widths)


@dataclass(frozen=True)
class FoldedChain:
    """Fingers along one diffusion strip; terminals[i] and terminals[i + 1] flank fingers[i]."""
    terminals: tuple
    fingers: tuple


@dataclass(frozen=True)
class Break:
    """A cut between device and next, which shared net as drawn."""
    device: str
    next: str
    net: str


@dataclass(frozen=True)
class ChainFold:
    chains: tuple
    folds: tuple
    breaks: tuple


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _net(value):
    return isinstance(value, str) and value != ""


def _spread(total, count):
    share, extra = divmod(total, count)
    return (share,) * (count - extra) + (share + 1,) * extra


def fold(name, target, budget, least, need=Need.FREE):
    """Fingers for one device: target, budget and least are widths in grid units.

    We take the fewest fingers within the budget whose count has the parity
    that need asks for. When that count would leave a finger under the least
    width, we keep the fewest count that fits and mark the fold as a split,
    which breaks the chain.
    """
    if not _net(name):
        raise FoldError(f"device name {name!r} is not a name")
    for label, value in (("target", target), ("budget", budget), ("least width", least)):
        if not _whole(value) or value <= 0:
            raise FoldError(f"device {name}: {label} {value!r} is not a positive whole number of grid units")
    if not isinstance(need, Need):
        raise FoldError(f"device {name}: need {need!r} is not one of {', '.join(option.value for option in Need)}")
    if budget < least:
        raise FoldError(f"device {name}: finger budget {budget} is under the least width {least} (grid units)")
    if target < least:
        raise FoldError(f"device {name}: target {target} is under the least width {least} (grid units)")

    # Counts within both limits
    fewest = -(-target // budget)
    most = target // least
    if fewest > most:
        raise FoldError(
            f"device {name}: target {target} fits no finger count between budget {budget} "
            f"and least width {least} (grid units)")

    # Parity asked for
    count = fewest
    split = False
    wanted = {Need.ODD: 1, Need.EVEN: 0}.get(need)
    if wanted is not None and count % 2 != wanted:
        if count + 1 <= most:
            count += 1
        else:
            split = True
    return Fold(name, target, _spread(target, count), need, split)


def _check_chain(chain, targets):
    if not isinstance(chain, Chain):
        raise FoldError(f"expected a Chain, found {type(chain).__name__}")
    terminals, devices = tuple(chain.terminals), tuple(chain.devices)
    if not devices:
        raise FoldError("chain has no devices")
    if len(terminals) != len(devices) + 1:
        raise FoldError(f"chain has {len(devices)} devices but {len(terminals)} terminals, not one more")
    for net in terminals:
        if not _net(net):
            raise FoldError(f"chain terminal {net!r} is not a net name")
    seen = set()
    for index, device in enumerate(devices):
        if not isinstance(device, Device):
            raise FoldError(f"chain position {index}: expected a Device, found {type(device).__name__}")
        if not _net(device.name) or device.name in seen:
            raise FoldError(f"chain position {index}: device name {device.name!r} is missing or repeated")
        seen.add(device.name)
        for label in ("gate", "left", "other"):
            if not _net(getattr(device, label)):
                raise FoldError(f"device {device.name}: {label} net {getattr(device, label)!r} is not a net name")
        if not _whole(device.fingers) or device.fingers < 1:
            raise FoldError(f"device {device.name}: {device.fingers!r} fingers drawn")
        ends = (terminals[index], terminals[index + 1])
        if (device.left, device.right) != ends:
            raise FoldError(
                f"device {device.name} runs {device.left} to {device.right} "
                f"but sits between terminals {ends[0]} and {ends[1]}")
        if device.name not in targets:
            raise FoldError(f"device {device.name}: no target width")
    return terminals, devices


def fold_chain(chain, targets, budget, least):
    """Fold every device of a chain; targets maps each device name to its width in grid units."""
    terminals, devices = _check_chain(chain, targets)
    chains, folds, breaks = [], [], []
    nets, fingers = [], []
    joined = False
    for index, device in enumerate(devices):
        left, right = terminals[index], terminals[index + 1]
        onward = index + 1 < len(devices)

        # Parity from the neighbours
        if device.left == device.other or not (joined and onward):
            need = Need.FREE
        elif left == right:
            need = Need.EVEN
        else:
            need = Need.ODD
        result = fold(device.name, targets[device.name], budget, least, need)
        folds.append(result)

        # A device that opens a chain turns round, so that its inner end keeps
        # the net it shares with the next device.
        if not joined and onward:
            start = right if result.fingers % 2 == 0 else device.opposite(right)
        else:
            start = left
        if not joined:
            nets = [start]
            fingers = []

        # Fingers along the strip
        net = start
        for width in result.widths:
            net = device.opposite(net)
            nets.append(net)
            fingers.append(Finger(device.name, device.gate, width))

        # Break on a lost net
        if onward and net != right:
            breaks.append(Break(device.name, devices[index + 1].name, right))
            chains.append(FoldedChain(tuple(nets), tuple(fingers)))
            joined = False
        else:
            joined = True
    chains.append(FoldedChain(tuple(nets), tuple(fingers)))
    return ChainFold(tuple(chains), tuple(folds), tuple(breaks))
