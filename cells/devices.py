"""Device tables of the Plavon leaf cells. cells/gen_cells.py types them out as xschem schematics."""

LV_N, LV_P, HV_N = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"


def mos(model, name, d, g, s, w, l, why="", b=None):
    bulk = b or ("VDD" if "pmos" in model else "VSS")
    return {"model": model, "name": name, "nets": (d, g, s, bulk), "w": w, "l": l, "why": why}


def rppd(name, p, m, w, l, b, why=""):
    return {"model": "rppd", "name": name, "nets": (p, m), "w": w, "l": l, "b": b, "body": "VSS", "why": why}


def cmim(name, p, m, w, l, why=""):
    return {"model": "cap_cmim", "name": name, "nets": (p, m), "w": w, "l": l, "why": why}


# mirror unit: one lv PMOS of 1/10 um carries IB/4
UNIT_W, UNIT_L = 1.0, 10.0
# lv NMOS unit of the reference follower and the comparator input, at IB/4
LVN_W, LVN_L = 0.3, 5.0


def bias():
    d = []
    for i in range(4):
        d.append(mos(LV_P, f"MP1_{i}", "M1", "PB", "VDD", UNIT_W, UNIT_L, "mirror unit, long for output resistance"))
        d.append(mos(LV_P, f"MC1_{i}", "PB", "PC", "M1", UNIT_W, UNIT_L, "cascode unit, same density as MP1"))
    for i in range(4):
        d.append(mos(LV_P, f"MP2_{i}", "M2", "PB", "VDD", UNIT_W, UNIT_L, "1:1 with MP1"))
        d.append(mos(LV_P, f"MC2_{i}", "VG", "PC", "M2", UNIT_W, UNIT_L, "1:1 with MC1"))
    d.append(mos(LV_N, "MCAS", "PB", "VCG", "DL", 4.0, 1.0, "holds the follower drain at VG"))
    for i in range(4):
        d.append(mos(LV_N, f"MLV_{i}", "DL", "VG", "VB", LVN_W, LVN_L, "follower unit, same as the comparator input"))
    d.append(rppd("R1", "VB", "VSS", 0.5, 96.0, 199, "10 Mohm sets IB = VB/R"))
    d.append(mos(HV_N, "MHV", "VG", "VG", "VSS", 40.0, 0.5, "wide thick oxide sets VB near 0.2 V"))
    # cascode gate: replica of MCAS stacked on a replica of MHV, at IB/4
    # cascoded like every other leg, so that VCG cannot run away while PB is low and PC is not yet up
    d.append(mos(LV_P, "MP3", "M3", "PB", "VDD", UNIT_W, UNIT_L, "one unit, IB/4"))
    d.append(mos(LV_P, "MC3", "VCG", "PC", "M3", UNIT_W, UNIT_L, "cascode unit"))
    d.append(mos(LV_N, "MLC", "VCG", "VCG", "VH3", 1.0, 1.0, "MCAS over 4 at IB/4"))
    d.append(mos(HV_N, "MHC", "VH3", "VH3", "VSS", 10.0, 0.5, "MHV over 4 at IB/4"))
    # PMOS cascode gate: a unit diode stacked under a wide diode, at IB/4
    d.append(mos(LV_P, "MPD0", "PD0", "PD0", "VDD", 4.0, 1.0, "its VSG is the drop across each MP, 0.1 to 0.3 V"))
    d.append(mos(LV_P, "MPD", "PC", "PC", "PD0", UNIT_W, UNIT_L, "unit density, so PC + VSG(MC) = VDD - VSG(MPD0)"))
    d.append(mos(HV_N, "MNP", "PC", "VG", "VSS", 10.0, 0.5, "MHV over 4, IB/4"))
    # start-up: SG is pulled up by a cascoded copy of IB and down by a weak device on PC, which sits near
    # VDD until the cascode bias is up, so SG is low exactly while the loop carries too little current,
    # whatever EN or the supply did before
    for i in range(2):
        d.append(mos(LV_P, f"MUP_{i}", "MU", "PB", "VDD", UNIT_W, UNIT_L, "two mirror units, IB/2"))
        d.append(mos(LV_P, f"MUC_{i}", "SG", "PC", "MU", UNIT_W, UNIT_L, "cascode unit, no current until PC is up"))
    d.append(mos(HV_N, "MWK", "SG", "PC", "VSS", 0.3, 200.0, "a few nA with PC near VDD, far less once PC is up"))
    d.append(mos(HV_N, "MSGC", "VSS", "SG", "VSS", 4.0, 4.0, "MOS capacitor, holds SG low through a fast supply ramp"))
    d.append(mos(LV_P, "MSW", "NST", "ENB", "VDD", 0.3, 0.13, "no start-up current while disabled"))
    d.append(mos(LV_P, "MST_0", "NST1", "SG", "NST", 0.15, 2.0, "injects into VG while SG is low"))
    d.append(mos(LV_P, "MST_1", "VG", "SG", "NST1", 0.15, 2.0, "stacked, so its off-current into VG stays in pA"))
    d.append(mos(LV_P, "MSC_0", "NST2", "SG", "NST", 0.15, 2.0, "also lifts VCG, so that MCAS can conduct"))
    d.append(mos(LV_P, "MSC_1", "VCG", "SG", "NST2", 0.15, 2.0, "stacked like MST"))
    # BIASOK buffer
    d.append(mos(LV_P, "MOKP1", "OKB", "SG", "VDD", 0.3, 0.13, "BIASOK buffer"))
    d.append(mos(LV_N, "MOKN1", "OKB", "SG", "VSS", 0.3, 0.13, "BIASOK buffer"))
    d.append(mos(LV_P, "MOKP2", "BIASOK", "OKB", "VDD", 0.3, 0.13, "BIASOK buffer"))
    d.append(mos(LV_N, "MOKN2", "BIASOK", "OKB", "VSS", 0.3, 0.13, "BIASOK buffer"))
    # enable
    d.append(mos(LV_P, "MEN_PB", "PB", "EN", "VDD", 0.3, 0.13, "holds the mirror off"))
    d.append(mos(HV_N, "MEN_VG", "VG", "ENB", "VSS", 0.3, 0.45, "discharges VG"))
    d.append(mos(LV_P, "MIP", "ENB", "EN", "VDD", 0.3, 0.13, "enable inverter"))
    d.append(mos(LV_N, "MIN", "ENB", "EN", "VSS", 0.3, 0.13, "enable inverter"))
    return {"title": "plavon_bias: thin/thick-oxide reference, IB = VB/R", "ports": ["VDD", "VSS", "EN", "VG", "PB", "PC", "BIASOK"],
            "devices": d}


# C1 and C2 unit
CAP_W = CAP_L = 10.5


def cmp():
    # no cascode on the load: a cascode leaves X too little room to reach the inverter's trip at 1.08 V
    # where IB is largest, and the long unit alone moves ICMP by little over the supply
    d = [mos(LV_P, "MPL", "X", "PB", "VDD", UNIT_W, UNIT_L, "one unit, ICMP = IB/4"),
         mos(LV_N, "MCG", "X", "VG", "VC1", LVN_W, LVN_L, "one follower unit at IB/4, so it trips at VC1 = VB"),
         mos(HV_N, "MNI", "CMP", "X", "VSS", 0.3, 0.45, "thick oxide trips 0.2 V or more above VB, small for little CX"),
         mos(HV_N, "MXR", "X", "RST", "VSS", 0.3, 0.45, "X low during reset, so CMP re-arms at once and rests while disabled")]
    for i in range(4):
        d.append(mos(LV_P, f"MPI_{i}", "CMP", "PB", "VDD", UNIT_W, UNIT_L, "IB limits crowbar and the CMP rise"))
    return {"title": "plavon_cmp: common-gate comparator and current-limited inverter",
            "ports": ["VDD", "VSS", "VG", "PB", "PC", "VC1", "RST", "CMP"], "devices": d}


def timing():
    d = []
    for i in range(2):
        d.append(mos(LV_P, f"MPH_{i}", "MH", "PB", "VDD", UNIT_W, UNIT_L, "two units, ICH = IB/2"))
        d.append(mos(LV_P, f"MCH_{i}", "VC1", "PC", "MH", UNIT_W, UNIT_L, "cascode unit"))
    for i in range(6):
        d.append(cmim(f"C1_{i}", "VC1", "VSS", CAP_W, CAP_L, "C1 unit, six make C1"))
    d.append(mos(HV_N, "MRS", "VC1", "RST", "VSS", 2.0, 0.45, "thick oxide for low off-current, RON below TRST/(9 C1) at ss, 0 C"))
    return {"title": "plavon_timing: C1, its charging mirror and reset switch",
            "ports": ["VDD", "VSS", "PB", "PC", "RST", "VC1"], "devices": d}


def lcbc():
    d = [mos(LV_N, "MCO", "VDD", "VSS", "NL", 1.0, 1.0, "cutoff cascode holds the leakage device's VDS off VDD"),
         mos(LV_N, "MLK", "NL", "VSS", "VC2", 1.5, 8.0, "gate-grounded leakage source, cancels about 0.6 of the rise to 70 C at tt"),
         mos(HV_N, "MPS", "VC2", "SW", "VC1", 0.5, 0.45, "thick oxide pass switch, fA off-current")]
    for i in range(2):
        d.append(cmim(f"C2_{i}", "VC2", "VSS", CAP_W, CAP_L, "C2 unit, C2 = C1/3"))
    return {"title": "plavon_lcbc: leakage-current-based compensation",
            "ports": ["VDD", "VSS", "VC1", "SW"], "devices": d}


CELLS = {"plavon_bias": bias(), "plavon_cmp": cmp(), "plavon_timing": timing(), "plavon_lcbc": lcbc()}


# control logic
# Every gate's pull-up runs through a PMOS source on PS at IB/4 a unit, so a slow input draws at most that
# current, and the pull-downs are thick oxide for fA off-current.
SRC_W, SRC_L = 0.3, 1.0
LOGIC_P = (0.3, 0.5)
LOGIC_N = (0.3, 0.45)


def source(name, drain, units):
    return mos(LV_P, f"{name}_S", drain, "PS", "VDD", SRC_W * units, SRC_L, f"{units} x IB/4 starving source")


def pull_up(name, drain, gate, top):
    return mos(LV_P, name, drain, gate, top, *LOGIC_P)


def pull_down(name, drain, gate, bottom):
    return mos(HV_N, name, drain, gate, bottom, *LOGIC_N)


def inverter(name, inp, out, units=4):
    top = f"{name}_T"
    return [source(name, top, units), pull_up(f"{name}_P", out, inp, top), pull_down(f"{name}_N", out, inp, "VSS")]


def nand(name, inputs, out, units=4):
    top = f"{name}_T"
    d = [source(name, top, units)]
    below = "VSS"
    for i, inp in enumerate(inputs):
        d.append(pull_up(f"{name}_P{i}", out, inp, top))
        drain = out if i == len(inputs) - 1 else f"{name}_X{i}"
        d.append(pull_down(f"{name}_N{i}", drain, inp, below))
        below = drain
    return d


def nor(name, inputs, out, units=4):
    top = f"{name}_T"
    d = [source(name, top, units)]
    above = top
    for i, inp in enumerate(inputs):
        drain = out if i == len(inputs) - 1 else f"{name}_X{i}"
        d.append(pull_up(f"{name}_P{i}", drain, inp, above))
        d.append(pull_down(f"{name}_N{i}", out, inp, "VSS"))
        above = drain
    return d


def schmitt(name, inp, out, units=4):
    # feedback device fed by its own starved source, so the crowbar stays at IB/4 a unit
    top, mid, fed = f"{name}_T", f"{name}_X", f"{name}_F"
    return [source(name, top, units),
            pull_up(f"{name}_P", out, inp, top),
            pull_down(f"{name}_N1", out, inp, mid),
            pull_down(f"{name}_N0", mid, inp, "VSS"),
            source(f"{name}F", fed, 2 * units),
            pull_down(f"{name}_NF", fed, out, mid)]


def ctrl():
    d = []
    # starving bias, forced on once stopped so that the logic holds its state at full strength; it follows
    # RUN, not EN, so that the last high phase after EN falls keeps its normal one-shot timing
    d.append(mos(LV_P, "MPSW", "PSD", "RUNB", "VDD", 0.3, 0.5, "disconnects the PS diode while stopped"))
    d.append(mos(LV_P, "MPSD", "PS", "PS", "PSD", SRC_W, SRC_L, "diode that every starving source mirrors"))
    d.append(mos(HV_N, "MNSK", "PS", "VG", "VSS", 10.0, 0.5, "MHV over 4, IB/4"))
    d.append(mos(HV_N, "MFRC", "PS", "RUNB", "VSS", 0.3, 0.45, "PS to ground while stopped"))

    # comparator edge
    # the reset path runs at 4 IB a gate, so its delay, and the move of that delay with VDD, stays small
    d += schmitt("S1", "CMP", "TRIP", units=16)

    # reset, stretched by its own delay
    # the one-shots are held off while disabled, when every starving source is fully on
    d.append(mos(HV_N, "MDN", "N", "TRIP", "NR", 0.3, 0.45, "empties N during the trip"))
    d.append(mos(HV_N, "MDNR", "NR", "RUN", "VSS", 0.3, 0.45, "no trip while disabled"))
    d.append(source("MCN", "N", 16))
    d += schmitt("S2", "N", "STRETCH", units=16)
    d += nor("GRB", ["TRIP", "STRETCH", "RUNL"], "RSTB", units=16)
    d += inverter("GRS", "RSTB", "RST", units=64)

    # charge share pulse after reset
    d.append(mos(HV_N, "MDM", "M", "RST", "MR", 0.3, 0.45, "empties M during reset"))
    d.append(mos(HV_N, "MDMR", "MR", "RUN", "VSS", 0.3, 0.45, "the held reset of a disabled block clocks nothing"))
    # M is also emptied while the bias is not up, so MLOW is already high when the flip-flop's clear lets go
    # and the first clock edge waits for a full ramp
    d.append(mos(HV_N, "MDMB", "M", "OKN", "VSS", 0.3, 0.45, "empties M while BIASOK is low"))
    d.append(mos(LV_P, "GOK_P", "OKN", "BIASOK", "VDD", 0.3, 2.0, "not starved, like the RUN driver"))
    d.append(mos(HV_N, "GOK_N", "OKN", "BIASOK", "VSS", 0.3, 2.0, "not starved, like the RUN driver"))
    d.append(mos(LV_P, "MCD", "CMP", "RUN", "VDD", 0.3, 2.0, "CMP to a rail while the comparator is off"))
    d.append(source("MCM", "M", 1))
    # M falls only once RST is fully up, so the re-arm cannot cut the reset short
    d.append(mos(LV_P, "MCR", "CMP", "M", "VDD", 0.3, 2.0, "re-arms CMP during reset, past the IB-limited pull-up"))
    d += schmitt("S3", "M", "MLOW")
    d += inverter("GMH", "MLOW", "MHIGH")
    d += nor("GSW", ["RST", "MHIGH"], "SW", units=16)

    # toggle flip-flop, clocked by MLOW rather than RST because MLOW stays high for the whole
    # share pulse, far longer than the shortest reset
    # BIASOK low clears it, so the first CLK edge comes after a full ramp
    d += nand("F1", ["F4", "F2"], "F1")
    d += nand("F2", ["F1", "MLOW", "BIASOK"], "F2")
    d += nand("F3", ["F2", "MLOW", "F4"], "F3")
    d += nand("F4", ["F3", "QB", "BIASOK"], "F4")
    d += nand("F5", ["F2", "QB"], "Q")
    d += nand("F6", ["Q", "F3", "BIASOK"], "QB")

    # run request, held until CLK has fallen
    d += nor("GRN", ["EN", "Q"], "RUNB")
    # RUN must rise before the bias, and so PS, exists
    d.append(mos(LV_P, "GRU_P", "RUN", "RUNB", "VDD", 0.3, 2.0, "not starved, long for the slow RUNB edge"))
    d.append(mos(HV_N, "GRU_N", "RUN", "RUNB", "VSS", 0.3, 2.0, "not starved, long for the slow RUNB edge"))
    # the held reset follows RUN rather than RUNB, so it rises only once RUN has shut the one-shot pull-downs
    # and cannot clock the flip-flop on its way in; it is also held until the bias is up
    d.append(mos(LV_P, "GRL_P0", "RUNL", "RUN", "VDD", 0.3, 2.0, "not starved, like the RUN driver"))
    d.append(mos(LV_P, "GRL_P1", "RUNL", "BIASOK", "VDD", 0.3, 2.0, "not starved, like the RUN driver"))
    d.append(mos(HV_N, "GRL_N0", "RUNL", "RUN", "GRL_X", 0.3, 2.0, "not starved, like the RUN driver"))
    d.append(mos(HV_N, "GRL_N1", "GRL_X", "BIASOK", "VSS", 0.3, 2.0, "not starved, like the RUN driver"))

    # output buffer
    d.append(mos(LV_P, "MB1P", "CLKB", "Q", "VDD", 0.3, 2.0, "long, slow input edge"))
    d.append(mos(HV_N, "MB1N", "CLKB", "Q", "VSS", 0.3, 2.0, "long, slow input edge"))
    d.append(mos(LV_P, "MB2P", "CLK", "CLKB", "VDD", 1.0, 0.13, "drives a cell input and 20 fF"))
    d.append(mos(LV_N, "MB2N", "CLK", "CLKB", "VSS", 0.5, 0.13, "drives a cell input and 20 fF"))
    return {"title": "plavon_ctrl: reset and share one-shots, toggle flip-flop, enable",
            "ports": ["VDD", "VSS", "EN", "VG", "CMP", "RST", "SW", "CLK", "RUN", "BIASOK"], "devices": d}


CELLS["plavon_ctrl"] = ctrl()
