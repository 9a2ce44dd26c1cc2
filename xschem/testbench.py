#!/usr/bin/env python3
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
SYMBOL = HERE / "lna.sym"
SCHEMATIC = HERE / "lna_tb.sch"
XSCHEM_VERSION = "3.4.7"

# pin offsets of the xschem device symbols, in the order of their @pinlist
TWO_PINS = [(0, -30), (0, 30)]
FOUR_PINS = [(0, -30), (0, 30), (-40, -20), (-40, 20)]  # vcvs.sym: p m cp cm
SYMBOLS = {
    "res": ("devices/res.sym", TWO_PINS),
    "capa": ("devices/capa.sym", TWO_PINS),
    "ind": ("devices/ind.sym", TWO_PINS),
    "vsource": ("devices/vsource.sym", TWO_PINS),
    "vcvs": ("devices/vcvs.sym", FOUR_PINS),
    "cccs": ("devices/cccs.sym", TWO_PINS),
}
GROUND = "GND"
COLUMN = 140
ROW = 260

# OFF-DIE ELEMENTS OF THE SP BENCH
# name, symbol, nets in pin order and value, the values being parameters of build/bench.param
GROUPS = [
    ("SUPPLY", [
        ("Vdd", "vsource", ["vboard", GROUND], "{vdd}"),
        ("Cboard", "capa", ["vboard", GROUND], "{board_decoupling}"),
        ("Rlead", "res", ["vboard", "lead"], "{lead_resistance}"),
        ("Llead", "ind", ["lead", "vdd"], "{lead_inductance}"),
    ]),
    ("POWER-DOWN LOW", [
        ("Vpd", "vsource", ["pd", GROUND], "0"),
    ]),
    ("SOURCE", [
        ("Vsrc", "vsource", ["src", GROUND], "dc 0 ac 1"),
        ("Rsrc", "res", ["src", "pri"], "{source_resistance}"),
    ]),
    ("IDEAL BALUN", [
        ("Ebalp", "vcvs", ["balp", GROUND, "pri", GROUND], "{balun_ratio/2}"),
        ("Vbalp", "vsource", ["balp", "secp"], "0"),
        ("Ebaln", "vcvs", ["baln", GROUND, "pri", GROUND], "{-balun_ratio/2}"),
        ("Vbaln", "vsource", ["baln", "secn"], "0"),
        ("Fbalp", "cccs", ["pri", GROUND], "{balun_ratio/2}", "Vbalp"),
        ("Fbaln", "cccs", ["pri", GROUND], "{-balun_ratio/2}", "Vbaln"),
        ("Eopen", "vcvs", ["open", GROUND, "src", GROUND], "{balun_ratio}"),
    ]),
]
for half in "pn":
    GROUPS.append((f"INPUT NETWORK, {'POSITIVE' if half == 'p' else 'NEGATIVE'} HALF", [
        (f"Cdc{half}", "capa", [f"sec{half}", f"dc{half}"], "{dc_block}"),
        (f"Rdc{half}", "res", [f"dc{half}", f"lb{half}"], "{dc_block_loss}"),
        (f"Llb{half}", "ind", [f"lb{half}", f"rlb{half}"], "{base_inductor}"),
        (f"Rlb{half}", "res", [f"rlb{half}", f"wi{half}"], "{base_inductor_loss}"),
        (f"Lwi{half}", "ind", [f"wi{half}", f"rwi{half}"], "{input_bondwire}"),
        (f"Rwi{half}", "res", [f"rwi{half}", f"in{half}"], "{input_bondwire_loss}"),
        (f"Cp{half}", "capa", [f"in{half}", f"rcp{half}"], "{pad_capacitance}"),
        (f"Rcp{half}", "res", [f"rcp{half}", GROUND], "{pad_capacitance_loss}"),
    ]))
GROUPS.append(("EMITTER BONDWIRES", [
    (f"Lwe{half}", "ind", [f"e{half}", f"we{half}"], "{emitter_bondwire}") for half in "pn"
] + [
    (f"Rwe{half}", "res", [f"we{half}", GROUND], "{emitter_bondwire_loss}") for half in "pn"
]))
GROUPS.append(("MIXER LOAD", [
    element for half in "pn" for element in [
        (f"Cpin{half}", "capa", [f"out{half}", GROUND], "{mixer_shunt}"),
        (f"Cmix{half}", "capa", [f"out{half}", f"mix{half}"], "{mixer_coupling}"),
        (f"Rmix{half}", "res", [f"mix{half}", GROUND], "{mixer_resistance}"),
    ]
]))

# the nets of the block's pins, in the bench's names
DUT_NETS = {"INP": "inp", "INN": "inn", "EP": "ep", "EN": "en", "OUTP": "outp", "OUTN": "outn",
            "VDD": "vdd", "VSS": GROUND, "PD": "pd"}

# MODELS AND VIEWS
# The paths are evaluated by xschem when it netlists: the kit's models from the variable that the
# kit's xschemrc sets, and the views of yelmatch emit from the build folder beside this one.
MODELS = r"""tcleval(
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerDIO.lib dio_tt
.include $::MODELS_NGSPICE/sg13g2_bondpad.lib
.include [file normalize [xschem get current_dirname]/../build/bench.param]
)"""

CONTROL = r"""
.temp 27
.param vdd = 2.5
.csparam f0 = {f0}
.control
set num_threads=1
op
let idd_ma = -1000 * i(Vdd)
echo idd_ma = $&idd_ma
ac lin 1 $&f0 $&f0
let frequency_ghz = real(frequency) / 1e9
let s11 = 2 * v(pri) / v(src) - 1
let s11_db = db(s11)
let gain = (v(outp) - v(outn)) / v(open)
let gain_db = db(gain)
let gain_phase_deg = 180 / pi * cph(gain)
echo frequency_ghz = $&frequency_ghz
echo s11_db = $&s11_db
echo gain_db = $&gain_db
echo gain_phase_deg = $&gain_phase_deg
.endc
"""


def quoted(text):
    text = text.replace("\\", "\\\\").replace('"', '\\"')
    return '"' + text.replace("{", "\\{").replace("}", "\\}") + '"'


def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        match = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            pins.append((match.group(5), round((x0 + x1) / 2), round((y0 + y1) / 2)))
    if not pins:
        sys.exit(f"testbench.py: {path} has no pins")
    return pins


def label(net, x, y, count, flip=0):
    if net == GROUND:
        return f"C {{devices/gnd.sym}} {x} {y} 0 0 {{name=l{count} lab=GND}}"
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=p{count} sig_type=std_logic lab={net}}}"


def schematic():
    lines = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2 lna_tb, written by xschem/testbench.py}}",
             "G {}", "K {}", "V {}", "S {}", "E {}"]
    labels = 0

    # ELEMENTS, A GROUP A ROW
    for row, (title, elements) in enumerate(GROUPS):
        y = ROW * row
        lines.append(f"T {{{title}}} -60 {y - 90} 0 0 0.3 0.3 {{}}")
        for column, element in enumerate(elements):
            name, kind, nets, value = element[:4]
            x = COLUMN * column
            symbol, pins = SYMBOLS[kind]
            attributes = f"name={name} value={quoted(value)}"
            if kind in ("res", "capa", "ind"):
                attributes += " m=1"
            if kind == "cccs":
                attributes += f" vnam={element[4]}"
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
            for net, (dx, dy) in zip(nets, pins):
                labels += 1
                lines.append(label(net, x + dx, y + dy, labels))

    # DEVICE UNDER TEST
    x, y = 1400, 0
    lines.append(f"C {{lna.sym}} {x} {y} 0 0 {{name=Xdut}}")
    for pin, dx, dy in symbol_pins(SYMBOL):
        if pin not in DUT_NETS:
            sys.exit(f"testbench.py: pin {pin} of {SYMBOL} has no net in the testbench")
        labels += 1
        lines.append(label(DUT_NETS[pin], x + dx, y + dy, labels, flip=1 if dx > 0 else 0))

    # NETLIST COMMANDS
    lines.append(f"C {{devices/code_shown.sym}} 1300 400 0 0 {{name=MODELS only_toplevel=true value={quoted(MODELS)}}}")
    lines.append(f"C {{devices/code_shown.sym}} 1300 700 0 0 {{name=ANALYSIS only_toplevel=true value={quoted(CONTROL)}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else SCHEMATIC
    target.write_text(schematic())
    print(f"testbench.py: wrote {target}")
