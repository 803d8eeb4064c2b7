# Run as: klayout -b -r jog.py -rd extension=0.25 -rd output=jog.gds
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("jog")
diff = layout.layer(65, 20)
poly = layout.layer(66, 20)
nsdm = layout.layer(93, 44)


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.DBox(x0, y0, x1, y1))


# wide finger, its diffusion running the given length past its gate, then a narrow finger
past = float(extension)
gate = 0.15
second = gate + past + 0.075
box(diff, -0.3, 0.0, gate + past, 1.0)
box(diff, gate, 0.58, second + gate + 0.3, 1.0)
box(poly, 0.0, -0.13, gate, 1.13)
box(poly, second, 0.45, second + gate, 1.13)
box(nsdm, -0.45, -0.15, second + gate + 0.45, 1.15)
layout.write(output)
