# Guard-ring rule of the VCO core (lobench layout-rule script; protocol in src/verify/script.rs).
# Run: klayout -zz -rd gds=<file> [-rd top=<cell>] [-rd min_width_um=1.0] -r guard_ring.py
#
# GR.1  a substrate ring exists: a piece of p+ diffusion (Activ AND pSD, merged) with a hole that
#       contains every core device (gate poly, HBT TRANS, MIM, poly resistor), i.e. it is closed around them.
# GR.2  the ring is at least min_width_um wide everywhere (a nicked ring is not a ring).
# GR.3  the ring is contacted (Cont on it) and covered by Metal1 along its whole length (tied, low resistance).
# Extraction cannot see any of this (a ptap ring is a plain substrate connection), hence this script.
import pya, sys

def main():
    ly = pya.Layout()
    ly.read(gds)
    t = globals().get("top")
    top = ly.cell(t) if t else ly.top_cell()
    if top is None:
        raise RuntimeError("no top cell %r" % t)
    dbu = ly.dbu
    def reg(l, d):
        li = ly.find_layer(l, d)
        return pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li)).merged()
    activ, psd, cont, m1 = reg(1, 0), reg(14, 0), reg(6, 0), reg(8, 0)
    core = reg(5, 0) + reg(26, 0) + reg(36, 0) + reg(128, 0)
    minw = float(globals().get("min_width_um", "1.0"))
    if core.is_empty():
        print("VIOLATION GR.1 0 0 no core devices found (nothing to guard)")
        return
    cb = core.bbox()
    ptap = (activ & psd).merged()
    rings = []
    for p in ptap.each():
        for h in range(p.holes()):
            hole = pya.Polygon(list(p.each_point_hole(h)))
            if cb.inside(hole.bbox()) and (core - pya.Region(hole)).is_empty():
                rings.append(p)
    if not rings:
        print("VIOLATION GR.1 %.3f %.3f no closed p+ substrate ring encloses the core devices (bbox %s)" % (cb.center().x * dbu, cb.center().y * dbu, cb.to_dtype(dbu)))
        return
    ring = pya.Region(rings[0])
    print("ring found: bbox %s, area %.1f um2" % (ring.bbox().to_dtype(dbu), ring.area() * dbu * dbu))
    thin = ring.width_check(int(round(minw / dbu)))
    for e in thin.each():
        c = e.bbox().center()
        print("VIOLATION GR.2 %.3f %.3f ring narrower than %.2f um" % (c.x * dbu, c.y * dbu, minw))
    if (cont & ring).is_empty():
        c = ring.bbox().center()
        print("VIOLATION GR.3 %.3f %.3f ring has no contacts" % (c.x * dbu, c.y * dbu))
    bare = ring - m1
    for p in bare.each():
        c = p.bbox().center()
        print("VIOLATION GR.3 %.3f %.3f ring not covered by Metal1 here" % (c.x * dbu, c.y * dbu))

main()
print("LOBENCH_SCRIPT_DONE")
sys.stdout.flush()
