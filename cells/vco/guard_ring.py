# Guard-ring rule of the VCO core (lobench layout-rule script; protocol in src/verify/script.rs).
# Run: klayout -zz -rd gds=<file> -rd clear_um=<um> [-rd top=<cell>] [-rd min_width_um=1.0] -r guard_ring.py
#
# clear_um is required: the layout generator's clearance between the ring and everything it encloses (cells/vco/layout.rs
# RING_CLEAR, passed by cells/vco/signoff_layout.rs `check_ring`, so the generator and this rule share one number).
#
# GR.1  a substrate ring exists: a piece of p+ diffusion (Activ AND pSD, merged) with a hole that
#       contains every core device (gate poly, HBT TRANS, MIM, poly resistor), i.e. it is closed around them.
# GR.2  the ring is at least min_width_um wide everywhere (a nicked ring is not a ring).
# GR.3  the ring is contacted (Cont on it) and covered by Metal1 along its whole length (tied, low resistance).
# GR.4  no core device is closer to the ring than clear_um: every shape inside the ring's hole on a device layer (Activ,
#       GatPoly, nSD, SalBlock, NWell, nBuLay, TRANS, EmWind, HeatTrans, MIM, Vmim, PolyRes) lies at least clear_um
#       inside the hole's edge, so a ring moved or drawn inward fails.  (Wiring is not held to it: the supply taps and the
#       spiral's leads cross the ring, and a channel trunk's Metal3 end sits 3.15 um from it on the generated core.)
#       The shortest distance per side is printed.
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
    if globals().get("clear_um") is None:
        raise RuntimeError("clear_um not given: pass the generator's ring clearance (-rd clear_um=...)")
    clear = float(globals()["clear_um"])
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
                rings.append((p, hole))
    if not rings:
        print("VIOLATION GR.1 %.3f %.3f no closed p+ substrate ring encloses the core devices (bbox %s)" % (cb.center().x * dbu, cb.center().y * dbu, cb.to_dtype(dbu)))
        return
    ring = pya.Region(rings[0][0])
    hole = pya.Region(rings[0][1])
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
    # GR.4: the clearance
    devices = pya.Region()
    for l in DEVICE_LAYERS:
        devices += reg(*l) & hole
    inside = devices.merged()
    hb = hole.bbox()
    if not inside.is_empty():
        ib = inside.bbox()
        print("GR.4 clearance (required %.3f um): left %.3f bottom %.3f right %.3f top %.3f um" % (clear,
            (ib.left - hb.left) * dbu, (ib.bottom - hb.bottom) * dbu, (hb.right - ib.right) * dbu, (hb.top - ib.top) * dbu))
    close = (inside - hole.sized(-int(round(clear / dbu)))).merged()
    n = 0
    for p in close.each():
        b = p.bbox()
        gap = min(b.left - hb.left, b.bottom - hb.bottom, hb.right - b.right, hb.top - b.top) * dbu
        if n < 20:
            print("VIOLATION GR.4 %.3f %.3f a shape %.3f um from the ring (clearance %.3f um)" % (b.center().x * dbu, b.center().y * dbu, gap, clear))
        n += 1
    if n > 20:
        print("VIOLATION GR.4 %.3f %.3f and %d more shapes closer than %.3f um" % (hb.center().x * dbu, hb.center().y * dbu, n - 20, clear))

DEVICE_LAYERS = [(1, 0), (5, 0), (7, 0), (28, 0), (31, 0), (32, 0), (26, 0), (33, 0), (51, 0), (36, 0), (129, 0), (128, 0)]

main()
print("LOBENCH_SCRIPT_DONE")
sys.stdout.flush()
