from collections import Counter
from dataclasses import dataclass

from .fold import FoldedChain

BANDS = ("n", "p")


class BoundError(ValueError):
    pass


@dataclass(frozen=True)
class Dimensions:
    """The lengths of the bound in grid units.

    contacted is an inner terminal that carries a diffusion contact, gate
    edge to gate edge, and uncontacted one that carries none. end runs from
    the outer gate edge of a chain to the cell edge, which lies half the
    diffusion spacing beyond the diffusion.
    """
    length: int
    contacted: int
    uncontacted: int
    end: int
    site: int

    @classmethod
    def from_template(cls, template):
        rules = template.rules
        grid = template.grid

        def units(key):
            rule = rules[key]
            steps = rule.value / grid
            if abs(steps - round(steps)) > 1e-6:
                raise BoundError(f"rule {key} = {rule} is off the {grid} um grid")
            return round(steps)

        # Lengths from the rules
        to_gate = units("licon_spacing_to_gate")
        contact = units("licon_width")
        half_spacing, odd = divmod(units("diff_spacing"), 2)
        if odd:
            raise BoundError(f"half of {rules['diff_spacing']} is off the {grid} um grid")
        return cls(
            length=template.units("devices.length"),
            contacted=2 * to_gate + contact,
            uncontacted=units("poly_spacing"),
            end=to_gate + contact + units("diff_enclosure_of_licon") + half_spacing,
            site=template.units("site.width"),
        )


@dataclass(frozen=True)
class BandBound:
    fingers: int
    chains: int
    uncontacted: int
    width: int


@dataclass(frozen=True)
class CellBound:
    sites: int
    bands: dict

    def record(self, grid):
        """The bound for build/retarget/CELL.json, widths in um."""
        return {
            "sites": self.sites,
            "bands": {
                name: {
                    "fingers": band.fingers,
                    "chains": band.chains,
                    "uncontacted": band.uncontacted,
                    "width_um": round(band.width * grid, 6),
                }
                for name, band in self.bands.items()
            },
        }


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _check_dimensions(dimensions):
    if not isinstance(dimensions, Dimensions):
        raise BoundError(f"expected Dimensions, found {type(dimensions).__name__}")
    for label in ("length", "contacted", "uncontacted", "end", "site"):
        value = getattr(dimensions, label)
        if not _whole(value) or value <= 0:
            raise BoundError(f"dimension {label} = {value!r} is not a positive whole number of grid units")


def _edges(band, chains):
    """Each finger of a band as (net, net, gate)."""
    if isinstance(chains, (str, bytes)) or not hasattr(chains, "__iter__"):
        raise BoundError(f"band {band}: expected a list of folded chains, found {chains!r}")
    edges = []
    for chain in chains:
        if not isinstance(chain, FoldedChain):
            raise BoundError(f"band {band}: expected a FoldedChain, found {type(chain).__name__}")
        terminals, fingers = tuple(chain.terminals), tuple(chain.fingers)
        if not fingers or len(terminals) != len(fingers) + 1:
            raise BoundError(
                f"band {band}: a chain of {len(fingers)} fingers has {len(terminals)} terminals")
        for net in terminals:
            if not isinstance(net, str) or not net:
                raise BoundError(f"band {band}: terminal {net!r} is not a net name")
        for index, finger in enumerate(fingers):
            if not isinstance(finger.gate, str) or not finger.gate:
                raise BoundError(f"band {band}: finger of {finger.device} has gate {finger.gate!r}")
            if not _whole(finger.width) or finger.width <= 0:
                raise BoundError(f"band {band}: finger of {finger.device} has width {finger.width!r}")
            edges.append((terminals[index], terminals[index + 1], finger.gate))
    return edges


def _components(edges):
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right, _ in edges:
        parent[root(left)] = root(right)
    groups = {}
    for net in list(parent):
        groups.setdefault(root(net), set()).add(net)
    return list(groups.values())


def band_bound(edges, contacted_nets, dimensions):
    """The least width of one band whose fingers are edges (net, net, gate).

    A connected group of diffusion nets shares diffusion in as few chains as
    it has Euler trails: one, or half its nets of odd degree. A net that only
    joins two fingers needs no contact, so one inner terminal narrows to the
    poly spacing, unless the group is a closed ring of such nets and one of
    them must sit at the chain's ends.
    """
    # Net degrees
    degree = Counter()
    for left, right, _ in edges:
        degree[left] += 1
        degree[right] += 1

    # Chains and uncontacted nets
    fingers = len(edges)
    chains = 0
    saved = 0
    for group in _components(edges):
        odd = sum(1 for net in group if degree[net] % 2)
        chains += max(1, odd // 2)
        free = [net for net in group if degree[net] == 2 and net not in contacted_nets]
        saved += len(free)
        if odd == 0 and len(free) == len(group):
            saved -= 1

    # Band width
    inner = fingers - chains
    width = 0
    if fingers:
        width = (fingers * dimensions.length
                 + (inner - saved) * dimensions.contacted
                 + saved * dimensions.uncontacted
                 + 2 * chains * dimensions.end)
    return BandBound(fingers, chains, saved, width)


def cell_bound(bands, ports, dimensions):
    """The folded-device lower bound on a cell's width.

    bands maps "n" and "p" to the band's folded chains. The bound ignores how
    the fingers are split into chains, so the retargeter's own breaks never
    count. ports holds every port and rail of the cell.
    """
    _check_dimensions(dimensions)
    if not isinstance(bands, dict) or set(bands) != set(BANDS):
        found = sorted(bands) if isinstance(bands, dict) else type(bands).__name__
        raise BoundError(f"expected the bands {', '.join(BANDS)}, found {found}")
    if isinstance(ports, (str, bytes)) or not hasattr(ports, "__iter__"):
        raise BoundError(f"ports: expected a collection of net names, found {ports!r}")
    ports = set(ports)
    for net in ports:
        if not isinstance(net, str) or not net:
            raise BoundError(f"port {net!r} is not a net name")

    # Bound of each band
    edges = {band: _edges(band, bands[band]) for band in BANDS}
    gates = {gate for band in BANDS for _, _, gate in edges[band]}
    results = {}
    for band in BANDS:
        elsewhere = {net for other in BANDS if other != band for left, right, _ in edges[other]
                     for net in (left, right)}
        results[band] = band_bound(edges[band], ports | gates | elsewhere, dimensions)

    # Wider band in whole sites
    widest = max(result.width for result in results.values())
    sites = max(1, -(-widest // dimensions.site))
    return CellBound(sites, results)
