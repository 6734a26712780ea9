# Example layout-rule script for lobench::verify::script (protocol: VIOLATION <rule> <x_um> <y_um> <msg>,
# then LOBENCH_SCRIPT_DONE).  Rule KO.1: no Metal2 inside a keep-out box given as -rd box=x0,y0,x1,y1 (um).
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
x0, y0, x1, y1 = [float(v) for v in box.split(",")]
keep = pya.Region(pya.DBox(x0, y0, x1, y1).to_itype(ly.dbu))
m2 = pya.Region(top.begin_shapes_rec(ly.layer(10, 0)))
for p in (m2 & keep).each():
    c = p.bbox().center()
    print("VIOLATION KO.1 %.3f %.3f Metal2 inside the keep-out box" % (c.x * ly.dbu, c.y * ly.dbu))
print("LOBENCH_SCRIPT_DONE")
