import sys

import numpy as np

# Rows of one region's leaves taken at a time against another's.
CHUNK = 256


def read(lines):
    grid = None
    leaves = {}
    order = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "grid" and len(words) == 6 and grid is None:
            dmax, share, x0, h = (float(w) for w in words[1:5])
            k = int(words[5])
            if dmax <= 0 or not 0 <= share < 1 or h <= 0 or k < 1:
                raise ValueError("line %d: grid %s is out of range" % (number, " ".join(words[1:])))
            grid = (dmax, share, x0, h, k)
        elif words[0] == "leaf" and len(words) == 4:
            name = words[1]
            if name not in leaves:
                leaves[name] = []
                order.append(name)
            leaves[name].append((float(words[2]), float(words[3])))
        else:
            raise ValueError("line %d: '%s' is no grid or leaf line" % (number, line.strip()))
    if grid is None:
        raise ValueError("no grid line")
    if not order:
        raise ValueError("no leaf line")
    return grid, order, {name: np.array(points) for name, points in leaves.items()}


def moments(a, b, same, grid):
    dmax, share, x0, h, k = grid
    m = np.zeros((k, 4))
    count = 0
    for start in range(0, len(a), CHUNK):
        rows = a[start:start + CHUNK]
        d = np.hypot(rows[:, None, 0] - b[None, :, 0], rows[:, None, 1] - b[None, :, 1])
        if same:
            # each unordered pair once: j > i
            keep = np.arange(len(b))[None, :] > (start + np.arange(len(rows)))[:, None]
            d = d[keep]
        else:
            d = d.ravel()
        count += d.size
        u = np.minimum(d / dmax, 1.0)
        rho = share + (1.0 - share) * (1.0 - 1.5 * u + 0.5 * u ** 3)
        t = np.maximum(0.0, (rho - x0) / h)
        i = np.minimum(t.astype(np.int64), k - 1)
        f = t - i
        for p in range(4):
            m[:, p] += np.bincount(i, weights=f ** p, minlength=k)
    return m, count


# python3 pairs.py < LEAVES
#
# Every pair of leaves of a macro, by the regions they are in, summed as
# the estimator's C(rho) table needs it (estimator::pair_moments): input
# lines
#   grid DMAX SHARE X0 H K     the field's Dmax (um) and D2D share, the
#                              table's first rho, its step and intervals
#   leaf REGION X Y            one leaf at (X, Y) um
# and for each region and each pair of regions in the order of first
# appearance, a line
#   pair R S COUNT M...        COUNT the unordered leaf pairs (i in R, j in
#                              S, i != j), then per interval of the table
#                              sum f^0, f^1, f^2, f^3 (f the pair's place in
#                              its interval)
# and last "end PAIRS". rho is the spherical correlation of the leaves'
# distance with the D2D share.
def main(argv):
    if len(argv) != 1:
        sys.stderr.write("usage: pairs.py < LEAVES\n")
        return 2
    try:
        grid, order, leaves = read(sys.stdin.read().splitlines())
    except ValueError as e:
        sys.stderr.write("pairs.py: %s\n" % e)
        return 1
    pairs = 0
    for i, r in enumerate(order):
        for s in order[i:]:
            m, count = moments(leaves[r], leaves[s], r == s, grid)
            values = " ".join("%.17g" % v for v in m.ravel())
            print("pair %s %s %d %s" % (r, s, count, values))
            pairs += 1
    print("end %d" % pairs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
