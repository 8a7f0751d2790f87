"""Write an xschem leaf schematic from a list of kit devices.

Each device is placed on a grid with a net label on every pin and the reason
for its size as a text beside it, so the schematic netlists with xschem like a
drawn one. Used by the cell generators in this folder.
"""

PIN_OFFSETS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cmim": {"p": (0, -30), "m": (0, 30)},
}

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Schematic:
    def __init__(self, note, columns=8, pitch_x=320, pitch_y=200):
        self.lines = [HEADER.rstrip("\n")]
        self.lines.append(f"T {{{note}}} -400 -200 0 0 0.3 0.3 {{}}")
        self.columns = columns
        self.pitch_x = pitch_x
        self.pitch_y = pitch_y
        self.count = 0
        self.labels = 0
        self.names = set()

    def pins(self, names):
        for index, (name, kind) in enumerate(names):
            symbol = {"io": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}[kind]
            self.lines.append(
                f"C {{{symbol}}} -400 {index * 60} 0 0 {{name=p{index + 1} lab={name}}}")

    def _place(self):
        x = (self.count % self.columns) * self.pitch_x
        y = (self.count // self.columns) * self.pitch_y
        self.count += 1
        return x, y

    def _label(self, x, y, net):
        self.labels += 1
        self.lines.append(
            f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def _device(self, kind, symbol, attributes, nets, reason):
        name = attributes.split()[0].split("=")[1]
        if name in self.names:
            raise ValueError(f"device {name} placed twice")
        self.names.add(name)
        x, y = self._place()
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, (dx, dy) in PIN_OFFSETS[kind].items():
            self._label(x + dx, y + dy, nets[pin])
        self.lines.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l, ng, reason):
        symbol = f"sg13g2_pr/sg13_hv_{kind}.sym"
        attributes = (f"name={name} l={l} w={w} ng={ng} m=1 "
                      f"model=sg13_hv_{kind} spiceprefix=X")
        self._device(kind, symbol, attributes, {"d": d, "g": g, "s": s, "b": b}, reason)

    def rppd(self, name, p, m, w, l, reason):
        attributes = f"name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1"
        self._device("rppd", "sg13g2_pr/rppd.sym", attributes, {"p": p, "m": m}, reason)

    def cmim(self, name, p, m, w, l, reason):
        attributes = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
        self._device("cmim", "sg13g2_pr/cap_cmim.sym", attributes, {"p": p, "m": m}, reason)

    def text(self):
        return "\n".join(self.lines) + "\n"
