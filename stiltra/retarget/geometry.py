from .magfile import Rect


def _intervals(rects, low, high):
    spans = sorted((r.x1, r.x2) for r in rects if r.y1 <= low and r.y2 >= high)
    merged = []
    for x1, x2 in spans:
        if merged and x1 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], x2)
        else:
            merged.append([x1, x2])
    return merged


def _minus(spans, cuts):
    out = []
    for x1, x2 in spans:
        pieces = [[x1, x2]]
        for c1, c2 in cuts:
            next_pieces = []
            for a, b in pieces:
                if c2 <= a or c1 >= b:
                    next_pieces.append([a, b])
                    continue
                if a < c1:
                    next_pieces.append([a, c1])
                if c2 < b:
                    next_pieces.append([c2, b])
            pieces = next_pieces
        out += pieces
    return out


def _slabs(rects):
    ys = sorted({r.y1 for r in rects} | {r.y2 for r in rects})
    return list(zip(ys, ys[1:]))


def _join(rows):
    """Horizontal strips, merged downward where a strip has the same x span."""
    open_ = {}
    done = []
    for low, high, spans in rows:
        now = {}
        for x1, x2 in spans:
            key = (x1, x2)
            if key in open_ and open_[key][1] == low:
                now[key] = (open_[key][0], high)
            else:
                now[key] = (low, high)
        for key, (y1, y2) in open_.items():
            if key not in now or now[key][0] != y1:
                done.append(Rect(key[0], y1, key[1], y2))
        open_ = now
    done += [Rect(key[0], y1, key[1], y2) for key, (y1, y2) in open_.items()]
    return sorted(done, key=lambda r: (r.y1, r.x1, r.y2, r.x2))


def strips(rects, cut=()):
    """The region of rects less the region of cut, as disjoint rectangles."""
    rects = list(rects)
    cut = list(cut)
    if not rects:
        return []
    rows = []
    for low, high in _slabs(rects + cut):
        spans = _intervals(rects, low, high)
        if spans and cut:
            spans = _minus(spans, _intervals(cut, low, high))
        rows.append((low, high, [tuple(s) for s in spans if s[1] > s[0]]))
    return _join(rows)


def area(rects):
    return sum(r.width * r.height for r in strips(rects))


class Joins:
    """Union-find over whole numbers."""

    def __init__(self, count=0):
        self.parent = list(range(count))

    def add(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, item):
        root = item
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[item] != root:
            self.parent[item], item = root, self.parent[item]
        return root

    def union(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)
        return min(a, b)

    def groups(self):
        out = {}
        for item in range(len(self.parent)):
            out.setdefault(self.find(item), []).append(item)
        return out
