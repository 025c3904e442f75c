import sys

import numpy as np

# WID samples drawn at a time.
BATCH = 250

# The grid of each region's conditional mean spans this many sigma_L
# (the outer D2D nodes of 24 lie near 6 sigma_L).
GRID_SIGMAS = 16

# The largest nugget the correlation matrix may take.
NUGGET_MAX = 1e-6


def number(word, number_line):
    try:
        value = float(word)
    except ValueError:
        raise ValueError("line %d: '%s' is no number" % (number_line, word))
    if not np.isfinite(value):
        raise ValueError("line %d: '%s' is no finite number" % (number_line, word))
    return value


def read(lines):
    field = None
    terms = {}
    leaves = []
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "field" and len(words) == 7 and field is None:
            sigma, share, dmax = (number(w, n) for w in words[1:4])
            try:
                seed, samples, nodes = (int(w) for w in words[4:7])
            except ValueError:
                raise ValueError("line %d: seed, samples and nodes must be whole numbers" % n)
            if sigma <= 0 or not 0 <= share <= 1 or dmax <= 0 or samples < 2 or nodes < 1:
                raise ValueError("line %d: field %s is out of range" % (n, " ".join(words[1:])))
            field = (sigma, share, dmax, seed, samples, nodes)
        elif words[0] == "term" and len(words) == 6:
            alpha, a, b, c = (number(w, n) for w in words[2:6])
            if a <= 0 or not 0 <= alpha <= 1:
                raise ValueError("line %d: term %s is out of range" % (n, " ".join(words[1:])))
            terms.setdefault(words[1], []).append((alpha, a, b, c))
        elif words[0] == "leaf" and len(words) == 4:
            leaves.append((words[1], number(words[2], n), number(words[3], n)))
        else:
            raise ValueError("line %d: '%s' is no field, term or leaf line" % (n, line.strip()))
    if field is None:
        raise ValueError("no field line")
    if not leaves:
        raise ValueError("no leaf line")
    return field, terms, leaves


def simulate(field, terms, leaves):
    sigma, share, dmax, seed, samples, nodes = field
    s_dd = np.sqrt(share) * sigma
    s_wd = np.sqrt(1.0 - share) * sigma
    xy = np.array([(x, y) for _, x, y in leaves])
    n = len(leaves)

    # the WID field: the Cholesky factor of the spherical correlation; a
    # matrix singular to round-off gets the least diagonal nugget that
    # factors, from 1e-12 up to NUGGET_MAX
    d = np.hypot(xy[:, None, 0] - xy[None, :, 0], xy[:, None, 1] - xy[None, :, 1])
    u = np.minimum(d / dmax, 1.0)
    del d
    rho = 1.0 - 1.5 * u + 0.5 * u ** 3
    del u
    nugget = 0.0
    while True:
        try:
            factor = np.linalg.cholesky(rho + nugget * np.eye(n) if nugget else rho)
            break
        except np.linalg.LinAlgError:
            nugget = 1e-12 if nugget == 0.0 else nugget * 10.0
            if nugget > NUGGET_MAX:
                raise ValueError("the correlation matrix of %d leaves does not factor with a nugget of %g" % (n, NUGGET_MAX))
    del rho

    # each region's mixture of conditional means, ln of it on a grid of dL
    # (linear in ln between grid points, 1/400 of sigma_L apart)
    groups = {}
    for i, (region, _, _) in enumerate(leaves):
        groups.setdefault(region, []).append(i)
    grid = np.linspace(-GRID_SIGMAS * sigma, GRID_SIGMAS * sigma, 400 * 2 * GRID_SIGMAS + 1)
    ln_mix = {}
    for region in groups:
        if region not in terms:
            continue
        mix = np.zeros_like(grid)
        for alpha, a, b, c in terms[region]:
            mix += alpha * a * np.exp(b * grid + c * grid * grid)
        ln_mix[region] = np.log(mix)

    # the D2D part by Gauss-Hermite (probabilists'), the same WID draws at
    # every node
    x, w = np.polynomial.hermite_e.hermegauss(nodes)
    w = w / w.sum()
    rng = np.random.Generator(np.random.PCG64(seed))
    sums = np.zeros((nodes, 2))
    done = 0
    while done < samples:
        batch = min(BATCH, samples - done)
        wid = s_wd * (factor @ rng.standard_normal((n, batch)))
        for q in range(nodes):
            dl = s_dd * x[q] + wid
            if np.abs(dl).max() > GRID_SIGMAS * sigma:
                raise ValueError("a dL of %.3g sigma_L lies beyond the grid of %d" % (np.abs(dl).max() / sigma, GRID_SIGMAS))
            total = np.zeros(batch)
            for region, rows in groups.items():
                if region in ln_mix:
                    part = dl[rows]
                    total += np.exp(np.interp(part.ravel(), grid, ln_mix[region])).reshape(part.shape).sum(axis=0)
            sums[q, 0] += total.sum()
            sums[q, 1] += (total * total).sum()
        done += batch
    means = sums[:, 0] / samples
    within = (sums[:, 1] - samples * means ** 2) / (samples - 1)
    mean = float((w * means).sum())
    var = float((w * (within + (means - mean) ** 2)).sum())
    return mean, var, float((w * within).sum()), nugget


# python3 field_mc.py < INPUT
#
# A Monte Carlo over the field of L alone, no SPICE: dL at each leaf is
# the die's D2D part plus a WID field of the spherical correlation at the
# leaves' places, and a sample's total is the sum of the leaves'
# conditional means. Input lines
#   field SIGMA_L SHARE DMAX SEED SAMPLES NODES
#   term REGION ALPHA A B C      a leaf of REGION adds ALPHA A exp(B dL + C dL^2)
#   leaf REGION X Y              one leaf at (X, Y) um
# A region with no term line leaks nothing. The D2D part is taken at NODES
# Gauss-Hermite nodes with the same SAMPLES WID draws at every node.
# Output: "mc SAMPLES MEAN VAR WID_VAR NUGGET" (NUGGET what was added to
# the correlation matrix's diagonal for it to factor, 0 for nothing) and
# "end".
def main(argv):
    if len(argv) != 1:
        sys.stderr.write("usage: field_mc.py < INPUT\n")
        return 2
    try:
        field, terms, leaves = read(sys.stdin.read().splitlines())
    except ValueError as e:
        sys.stderr.write("field_mc.py: %s\n" % e)
        return 1
    try:
        mean, var, wid, nugget = simulate(field, terms, leaves)
    except ValueError as e:
        sys.stderr.write("field_mc.py: %s\n" % e)
        return 1
    print("mc %d %.17g %.17g %.17g %.17g" % (field[4], mean, var, wid, nugget))
    print("end")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
