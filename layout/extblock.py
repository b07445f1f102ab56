# Magic writes rppd without its EXTBlock layer, so it is added here from the
# rule of Magic's own output style: the resistor's poly and body grown by 0.18 um.
import klayout.db as db

source = globals().get("source", "build/layout/input_buffer_magic.gds")
gds = globals().get("gds", "build/layout/input_buffer.gds")
layout = db.Layout()
layout.read(source)
poly = layout.layer(5, 0)
resistor = layout.layer(128, 0)
salicide_block = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    block = db.Region(cell.shapes(salicide_block))
    if block.is_empty():
        continue
    body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(resistor))).interacting(block)
    cell.shapes(extblock).insert(body.sized(180).merged())
layout.write(gds)
