# ============================================================================
# varactor_schematic.py    types out the shuvik_varactor schematic and symbol
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- sizes -----------------------------------------------------------------
VARACTORS_PER_SIDE = 20
SWITCHED_PER_SIDE = 4
VARACTOR = dict(l="0.4u", w="16u", ng=4)
COUPLING = dict(w="30e-6", l="30e-6")
BIAS = dict(w="1e-6", l="8.5e-6")
DECOUPLING = dict(w="36.5e-6", l="36.5e-6")
SEGMENT_DECOUPLING = dict(w="18e-6", l="18e-6")

HEADER = """v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
"""


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size=0.22):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, left=False):
        self.labels += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def device(self, symbol, x, y, properties):
        body = "\n".join(properties)
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{body}\n}}")


def pmos(sheet, name, x, y, gate, channel="vtune"):
    sheet.device("sg13g2_pr/sg13_hv_pmos.sym", x, y, [
        f"name={name}", f"l={VARACTOR['l']}", f"w={VARACTOR['w']}", f"ng={VARACTOR['ng']}",
        "m=1", "model=sg13_hv_pmos", "spiceprefix=X"])
    sheet.label(channel, x + 20, y - 30)
    sheet.label(gate, x - 20, y, left=True)
    sheet.label(channel, x + 20, y + 30)
    sheet.label("vdd", x + 20, y)


def switch(sheet, symbol, name, x, y, size, drain, gate, source, body):
    sheet.device(f"sg13g2_pr/{symbol}.sym", x, y, [
        f"name={name}", "l=0.13u", f"w={size[0]}", f"ng={size[1]}", "m=1", f"model={symbol}",
        "spiceprefix=X"])
    sheet.label(drain, x + 20, y - 30)
    sheet.label(gate, x - 20, y, left=True)
    sheet.label(source, x + 20, y + 30)
    sheet.label(body, x + 20, y)


def two_pin(sheet, symbol, x, y, properties, top, bottom):
    sheet.device(symbol, x, y, properties)
    sheet.label(top, x, y - 30, left=True)
    sheet.label(bottom, x, y + 30, left=True)


def side(sheet, tank, gate, row, index):
    y = row
    two_pin(sheet, "sg13g2_pr/cap_cmim.sym", 200, y,
            [f"name=C{index}", "model=cap_cmim", f"w={COUPLING['w']}", f"l={COUPLING['l']}",
             "m=1", "spiceprefix=X"], gate, tank)
    two_pin(sheet, "sg13g2_pr/rppd.sym", 340, y,
            [f"name=R{index}", f"w={BIAS['w']}", f"l={BIAS['l']}", "model=rppd", "body=vss",
             "spiceprefix=X", "b=0", "m=1"], gate, "vss")
    first = (index - 1)*VARACTORS_PER_SIDE
    columns = VARACTORS_PER_SIDE//2
    for i in range(VARACTORS_PER_SIDE):
        row, column = divmod(i, columns)
        pmos(sheet, f"M{first + i + 1}", 760 + 200*column, y + 120*row, gate)

    first = 2*VARACTORS_PER_SIDE + (index - 1)*SWITCHED_PER_SIDE
    for i in range(SWITCHED_PER_SIDE):
        pmos(sheet, f"M{first + i + 1}", 2100 + 200*i, y, gate, channel="vband")

    sheet.text("Cc 1.35 pF", 150, y + 60)
    sheet.text("coupling 0.75 to 0.88", 150, y + 80)
    sheet.text("Rb 2.27 kohm", 300, y + 60)
    sheet.text("tau 3.3 ns, low FM noise", 300, y + 80)
    sheet.text(f"{gate} 0 V DC, {tank} 0.55 V DC", 150, y - 80)


def schematic():
    sheet = Sheet()
    sheet.text("shuvik_varactor    AC-coupled inversion-mode PMOS varactor pair", 0, -620, 0.4)
    sheet.text("thick-oxide gates on the tank side, channel on vtune, n-well on vdd", 0, -580, 0.25)
    sheet.text("typed out by xschem/varactor_schematic.py", 0, -550, 0.2)
    for number, net in enumerate(("dp", "dn", "vtune", "vdd", "vss", "b2"), start=1):
        sheet.lines.append(
            f"C {{devices/iopin.sym}} 20 {-520 + 30*(number - 1)} 0 0 {{name=p{number} lab={net}}}")

    side(sheet, "dp", "gp", -300, 1)
    side(sheet, "dn", "gn", 100, 2)

    sheet.text("16 per side, range 1.5 band steps", 740, -420)
    sheet.text("4 fingers for low well R", 740, -400)
    sheet.text("thick oxide, 1.65 V gate to well", 740, -380)
    sheet.text("C-V midpoint ~0.76 V tt", 740, -360)

    two_pin(sheet, "sg13g2_pr/cap_cmim.sym", 200, 560,
            ["name=C8", "model=cap_cmim", f"w={DECOUPLING['w']}", f"l={DECOUPLING['l']}",
             "m=1", "spiceprefix=X"], "vtune", "vss")
    sheet.text("2.0 pF, second-harmonic return", 160, 620)
    sheet.text("80 mV ripple on 1 kohm without it", 160, 640)
    sheet.text("no DC branch current", 300, 420)
    sheet.text("vtune load under 1 nA", 300, 440)

    sheet.text("b2 segment: vband follows vtune in bands 4 to 7, held at vss in 0 to 3", 2060, -420, 0.25)
    sheet.text("4 per side, Kvco +25% in the low bands", 2060, -380)
    sheet.text("minimum C at vss, so band 3 to 4 overlap holds", 2060, -360)
    base = 2 + 2*VARACTORS_PER_SIDE + 2*SWITCHED_PER_SIDE
    switch(sheet, "sg13_lv_pmos", f"M{base - 1}", 2100, 420, ("2u", 1), "vdd", "b2", "b2_n", "vdd")
    switch(sheet, "sg13_lv_nmos", f"M{base}", 2100, 560, ("1u", 1), "b2_n", "b2", "vss", "vss")
    sheet.text("b2 inverter", 2060, 620)
    switch(sheet, "sg13_lv_nmos", f"M{base + 1}", 2300, 420, ("4u", 2), "vtune", "b2", "vband", "vss")
    switch(sheet, "sg13_lv_pmos", f"M{base + 2}", 2300, 560, ("8u", 4), "vtune", "b2_n", "vband",
           "vdd")
    sheet.text("pass gate, ~0.5 kohm", 2260, 620)
    switch(sheet, "sg13_lv_nmos", f"M{base + 3}", 2500, 420, ("2u", 1), "vband", "b2_n", "vss",
           "vss")
    sheet.text("holds vband at vss", 2460, 480)
    two_pin(sheet, "sg13g2_pr/cap_cmim.sym", 2700, 420,
            ["name=C9", "model=cap_cmim", f"w={SEGMENT_DECOUPLING['w']}",
             f"l={SEGMENT_DECOUPLING['l']}", "m=1", "spiceprefix=X"], "vband", "vss")
    sheet.text("0.5 pF, second-harmonic return", 2660, 480)
    return HEADER + "\n".join(sheet.lines) + "\n"


def symbol():
    pins = ("dp", "dn", "vtune", "vdd", "vss", "b2")
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "L 4 -80 -70 80 -70 {}", "L 4 80 -70 80 70 {}",
             "L 4 80 70 -80 70 {}", "L 4 -80 70 -80 -70 {}"]
    places = {"dp": (-1, -50), "dn": (-1, -30), "vtune": (-1, 30), "vdd": (1, -50), "vss": (1, 50),
              "b2": (-1, 50)}
    for pin in pins:
        side, y = places[pin]
        outer = 100*side
        inner = 80*side
        lines.append(f"L 7 {min(outer, inner)} {y} {max(outer, inner)} {y} {{}}")
        lines.append(f"B 5 {outer - 2.5} {y - 2.5} {outer + 2.5} {y + 2.5} {{name={pin} dir=inout}}")
    for pin in pins:
        side, y = places[pin]
        flip = 0 if side < 0 else 1
        lines.append(f"T {{{pin}}} {75*side} {y - 7} 0 {flip} 0.2 0.2 {{}}")
    lines.append("T {@symname} -60 0 0 0 0.25 0.25 {}")
    lines.append("T {@name} -60 -90 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT/"xschem/shuvik_varactor.sch").write_text(schematic())
    (ROOT/"xschem/shuvik_varactor.sym").write_text(symbol())
