# ----------------------------------------------------------------------------
# euler.py: greedy Euler-path placer, the baseline
# ----------------------------------------------------------------------------
# Each row is walked as a graph whose vertices are nets and whose edges are
# fingers. From a net of odd degree, or any net where none is odd, the walk
# takes the unused finger with the first name on the current net; where
# none is left it breaks the diffusion and starts again.

from pexdiv.synth.placement import check_complete, pack


def walk(fingers):
    unused = sorted(fingers, key=lambda finger: finger.name)
    sequence = []
    while unused:
        degree = {}
        for finger in unused:
            for net in (finger.source, finger.drain):
                degree[net] = degree.get(net, 0) + 1
        odd = sorted(net for net, count in degree.items() if count % 2)
        net = odd[0] if odd else sorted(degree)[0]
        while True:
            found = next((finger for finger in unused if net in (finger.source, finger.drain)), None)
            if found is None:
                break
            unused.remove(found)
            source_right = found.source != net
            sequence.append((found, source_right))
            net = found.drain if found.source == net else found.source
    return sequence


def place(cell, rows, fingers, spacing, internal):
    sequences = {row: walk([finger for finger in fingers if finger.row == row]) for row in ("n", "p")}
    return check_complete(pack(cell, rows, sequences, spacing, internal, "euler"), fingers)
