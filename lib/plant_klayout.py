# KLayout Python (klayout -b -r lib/plant_klayout.py -rd job=...), two jobs for
# ivdl::plant's rule-group faults (lib/plant.tcl):
#   job=plant  src=GDS cell=TOP dst=GDS shapes="L/D:W:H ..."
#              a copy of SRC with one rectangle per shape (layer L/D, W x H um) in TOP,
#              stacked 3 um apart in a column 5 um right of the layout's bounding box:
#              far from every drawn shape, so that each breaks only its own rule
#   job=read   rpt=LYRDB
#              the report's items per category, read with KLayout's own report
#              database (not the regular expressions of ivdl::eda::lyrdb_categories):
#              prints "ITEMS <total>" and one "CATEGORY <name> <n>" per category with items
import pya

if job == "plant":
    layout = pya.Layout()
    layout.read(src)
    top = layout.cell(cell)
    if top is None:
        raise RuntimeError("no cell " + cell + " in " + src)
    box = top.dbbox()
    x0 = box.right + 5.0
    for i, s in enumerate(shapes.split()):
        ld, w, h = s.split(":")
        l, d = ld.split("/")
        y = box.bottom + 3.0 * i
        top.shapes(layout.layer(int(l), int(d))).insert(pya.DBox(x0, y, x0 + float(w), y + float(h)))
    layout.write(dst)
elif job == "read":
    rdb = pya.ReportDatabase("")
    rdb.load(rpt)
    print("ITEMS %d" % rdb.num_items())
    for c in rdb.each_category():
        if c.num_items() > 0:
            print("CATEGORY %s %d" % (c.name(), c.num_items()))
else:
    raise RuntimeError("plant_klayout.py: job plant or read, not " + job)
