from .kit import ParameterError

# metal1 and metal2 routing in dbu (5 nm)
STRIP = 46
VIA = 52
VIA_PAD = 64
TRACK = 80
TRACK_PITCH = 120
MARGIN = 60
MCON_PAD = 58
# contact strips on taps stop this short of each end, so cut arrays never meet at a ring corner
CONTACT_STOP = 110


def label_tracks(script, tracks, order, what):
    """Label each net on its first track, with ports numbered in the given order."""
    missing = [net for net in order if net not in tracks]
    if missing:
        raise ParameterError("ports", f"{', '.join(missing)} is not a terminal of this {what}")
    for index, net in enumerate(order, start=1):
        script.port(net, "metal2", tracks[net][0], index)


def via(paint, x, y):
    paint("metal1", (x - VIA // 2, y - VIA_PAD // 2, x + VIA // 2, y + VIA_PAD // 2))
    paint("via1", (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def bounding_box(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))
