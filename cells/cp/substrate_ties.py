# Substrate/well-tie rule of the pump (lobench layout-rule script; protocol in src/verify/script.rs).
# Run: klayout -zz -rd gds=<file> -rd tie_gap_um=<um> -rd tie_h_um=<um> -rd row_gap_um=<um> -rd side=below|above
#      [-rd top=<cell>] -r substrate_ties.py
#
# Every parameter is required and comes from the layout generator (cells/cp/ties.rs `check_ties`): tie_gap_um and
# tie_h_um are src/layout/devices.rs TAP_GAP and TAP_H (the tie strip a device is drawn with: its gap to the device's
# diffusion and its height), row_gap_um the smallest gap between two device rows (cells/cp/layout.rs ROW_GAP_SAME,
# layout_sc.rs ROW_GAP), side the side of the diffusion the generator puts the strip on (away from the gate contact).
#
# A device is a transistor diffusion (Activ under GatPoly, merged); it is a pmos inside NWell, an nmos outside.
# A tie strip is Activ with no GatPoly: p+ (pSD, outside NWell) ties the substrate, n+ (no pSD) inside an NWell ties
# the well.
# ST.1  every device has a tie strip of its kind (nmos: p+ substrate tie; pmos: n+ tie in the device's own NWell) on
#       `side`, at most tie_gap_um from the diffusion, spanning the diffusion's whole width and at least tie_h_um tall.
#       One tie strip removed leaves its device without one.
# ST.2  that tie strip is contacted (Cont on it).
# ST.3  the strip sits in its row's gap: no other device's diffusion or gate poly lies within row_gap_um beyond it
#       (across the strip's width), i.e. the rows are at least the intended gap apart and the strip is not squeezed
#       against the next row.
# Also refused: tie_gap_um not below row_gap_um (a neighbouring row's strip could then be taken for the device's own).
# LVS cannot see any of this (a tie is a plain substrate/well connection), hence this script.
import pya, sys

def need(k):
    v = globals().get(k)
    if v is None:
        raise RuntimeError("%s not given: pass the generator's value (-rd %s=...)" % (k, k))
    return v

def main():
    gap, th, rowgap, side = float(need("tie_gap_um")), float(need("tie_h_um")), float(need("row_gap_um")), need("side")
    if side not in ("below", "above"):
        raise RuntimeError("side must be below or above, not %r" % side)
    if not gap < rowgap:
        raise RuntimeError("tie_gap_um %.3f is not below row_gap_um %.3f" % (gap, rowgap))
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
    activ, poly, psd, nwell, cont = reg(1, 0), reg(5, 0), reg(14, 0), reg(31, 0), reg(6, 0)
    g, th_d, rg = int(round(gap / dbu)), int(round(th / dbu)), int(round(rowgap / dbu))
    devices = activ.interacting(poly)
    ties = activ.not_interacting(poly)
    ptaps = (ties & psd).merged().not_interacting(nwell)
    ntaps = ties.inside(nwell).not_interacting(psd)
    others = (devices + poly).merged()
    if devices.is_empty():
        print("VIOLATION ST.1 0 0 no devices found")
        return
    n_dev = n_ok = 0
    for d in devices.each():
        n_dev += 1
        b = d.bbox()
        dr = pya.Region(d)
        is_p = not dr.inside(nwell).is_empty()
        kind = "pmos" if is_p else "nmos"
        cand = ntaps if is_p else ptaps
        if is_p:
            wells = nwell.interacting(dr)
            cand = cand.inside(wells)
        # the window on `side`: the diffusion's width, tie_gap_um deep
        win = pya.Box(b.left, b.bottom - g, b.right, b.bottom) if side == "below" else pya.Box(b.left, b.top, b.right, b.top + g)
        found = None
        for tp in cand.interacting(pya.Region(win)).each():
            tb = tp.bbox()
            beyond = tb.top <= b.bottom if side == "below" else tb.bottom >= b.top
            if beyond and tb.left <= b.left and tb.right >= b.right and tb.height() >= th_d:
                found = tb
                break
        c = b.center()
        if found is None:
            print("VIOLATION ST.1 %.3f %.3f %s diffusion %s has no %s tie strip %s it within %.3f um spanning its width" % (
                c.x * dbu, c.y * dbu, kind, b.to_dtype(dbu), "n+ well" if is_p else "p+ substrate", side, gap))
            continue
        if (cont & pya.Region(found)).is_empty():
            print("VIOLATION ST.2 %.3f %.3f tie strip %s of the %s at %s has no contacts" % (
                found.center().x * dbu, found.center().y * dbu, found.to_dtype(dbu), kind, b.to_dtype(dbu)))
            continue
        far = pya.Box(found.left, found.bottom - rg, found.right, found.bottom) if side == "below" else pya.Box(found.left, found.top, found.right, found.top + rg)
        near = (others - dr).merged() & pya.Region(far)
        # the device's own gate poly lies on the other side of the diffusion; anything here is another row's
        if not near.is_empty():
            nb = near.bbox()
            print("VIOLATION ST.3 %.3f %.3f another device %.3f um beyond the tie strip %s (row gap %.3f um)" % (
                nb.center().x * dbu, nb.center().y * dbu, (found.bottom - nb.top if side == "below" else nb.bottom - found.top) * dbu,
                found.to_dtype(dbu), rowgap))
            continue
        n_ok += 1
    print("ties: %d devices, %d with their tie strip in place (p+ strips %d, n+ strips %d)" % (n_dev, n_ok, ptaps.count(), ntaps.count()))

main()
print("LOBENCH_SCRIPT_DONE")
sys.stdout.flush()
