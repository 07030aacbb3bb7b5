from .magfile import Rect


def _intervals(rects, low, high):
    spans = sorted((rect.x1, rect.x2) for rect in rects if rect.y1 <= low and rect.y2 >= high)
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
        for cut_low, cut_high in cuts:
            next_pieces = []
            for low, high in pieces:
                if cut_high <= low or cut_low >= high:
                    next_pieces.append([low, high])
                    continue
                if low < cut_low:
                    next_pieces.append([low, cut_low])
                if cut_high < high:
                    next_pieces.append([cut_high, high])
            pieces = next_pieces
        out += pieces
    return out


def _slabs(rects):
    heights = sorted({rect.y1 for rect in rects} | {rect.y2 for rect in rects})
    return list(zip(heights, heights[1:]))


def _join(rows):
    """Horizontal strips, merged downward where a strip has the same x span."""
    running = {}
    done = []
    for low, high, spans in rows:
        now = {}
        for x1, x2 in spans:
            key = (x1, x2)
            if key in running and running[key][1] == low:
                now[key] = (running[key][0], high)
            else:
                now[key] = (low, high)
        for key, (y1, y2) in running.items():
            if key not in now or now[key][0] != y1:
                done.append(Rect(key[0], y1, key[1], y2))
        running = now
    done += [Rect(key[0], y1, key[1], y2) for key, (y1, y2) in running.items()]
    return sorted(done, key=lambda rect: (rect.y1, rect.x1, rect.y2, rect.x2))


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
        rows.append((low, high, [tuple(span) for span in spans if span[1] > span[0]]))
    return _join(rows)


def area(rects):
    return sum(rect.width * rect.height for rect in strips(rects))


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

    def union(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)
        return min(first, second)

    def groups(self):
        out = {}
        for item in range(len(self.parent)):
            out.setdefault(self.find(item), []).append(item)
        return out
