#!/usr/bin/env python3
"""Writes clockgen.sch. Edit the circuit here and run `python3 xschem/clockgen.py`."""

from pathlib import Path

STDCELL_PINS = {
    "inv_1": {"A": (-40, 0), "Y": (40, 0)},
    "inv_2": {"A": (-40, 0), "Y": (40, 0)},
    "inv_4": {"A": (-40, 0), "Y": (40, 0)},
    "inv_8": {"A": (-40, 0), "Y": (40, 0)},
    "dlygate4sd1_1": {"A": (-40, 0), "X": (40, 0)},
    "nor2_1": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nand2_1": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "or2_1": {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)},
    "and2_1": {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)},
    "and3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "X": (60, 0)},
    "dfrbp_1": {"CLK": (-90, -20), "D": (-90, 0), "RESET_B": (-90, 20),
                "Q": (90, -20), "Q_N": (90, 0)},
}
MOS_PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}
TWO_PINS = {"cap": ("top", "bot"), "res": ("p", "m")}


def cell(name, kind, supply, note, **pins):
    return dict(type="cell", name=name, kind=kind, supply=supply, pins=pins, note=note)


def mos(name, kind, d, g, s, b, w, l, note, ng=1):
    return dict(type=kind, name=name, pins=dict(d=d, g=g, s=s, b=b), w=w, l=l, ng=ng, note=note)


def cap(name, top, bot, w, l, note, m=1):
    return dict(type="cap", name=name, pins=dict(top=top, bot=bot), w=w, l=l, m=m, note=note)


def res(name, p, m, l, note, w=0.5):
    return dict(type="res", name=name, pins=dict(p=p, m=m), w=w, l=l, note=note)


def level_shifter(signal):
    """cross-coupled shifter from vdd into vddh, outputs SIGNAL_h and SIGNAL_hn"""
    high, low = f"{signal}_h", f"{signal}_hn"
    return [
        cell(f"Xinv_{signal}", "inv_1", "vdd", "complement", A=signal, Y=f"{signal}_n"),
        mos(f"M{signal}_lp", "pmos", low, high, "vddh", "vddh", 0.5, 0.13,
            "weak cross-coupled load, so the pull-down wins at vdd 1.08 V"),
        mos(f"M{signal}_ln", "nmos", low, signal, "vss", "vss", 1.5, 0.13, "pull-down, 3x the load"),
        mos(f"M{signal}_lpb", "pmos", high, low, "vddh", "vddh", 0.5, 0.13, "cross-coupled load"),
        mos(f"M{signal}_lnb", "nmos", high, f"{signal}_n", "vss", "vss", 1.5, 0.13, "pull-down"),
    ]


def phase_side(k, other):
    """non-overlap gate, advance delay and gating of phase k"""
    clock = "clock_n" if k == 1 else "clock"
    fire = "fire_a" if k == 1 else "fire_b"
    return [
        cell(f"Xsense{k}", "dlygate4sd1_1", "vdd", "sets the non-overlap gap",
             A=f"p{other}", X=f"p{other}_sense"),
        cell(f"Xgate{k}", "nor2_1", "vdd", f"phase {k} waits for phase {other} to end",
             A=clock, B=f"p{other}_sense", Y=f"early{k}"),
        cell(f"Xlag{k}", "inv_4", "vdd", "strong, so the RC sets the delay",
             A=f"early{k}", Y=f"early{k}_lag"),
        res(f"Rlag{k}", f"early{k}_lag", f"early{k}_rc", 36,
            "18 kOhm with 24 fF, the advance, spreads less than gate delays"),
        cap(f"Clag{k}", f"early{k}_rc", "vss", 4, 4, "24 fF"),
        cell(f"Xlagout{k}", "inv_1", "vdd", "restores the edge", A=f"early{k}_rc", Y=f"early{k}_late"),
        cell(f"Xmain{k}", "or2_1", "vdd", "main phase outlasts the early one",
             A=f"early{k}", B=f"early{k}_late", X=f"main{k}"),
        cell(f"Xmatch{k}", "or2_1", "vdd", "same delay as the main gate",
             A=f"early{k}", B="vss", X=f"advance{k}"),
        cell(f"Xtransfer{k}", "and3_1", "vdd",
             "transfer closes once the plate is half up and opens with the early phase",
             A=f"early{k}", B=f"plate{k}", C=fire, X=f"transfer{k}"),
    ]


def drivers(k):
    return [
        cell(f"Xpre_p{k}a", "inv_2", "vdd", "predriver", A=f"advance{k}_h", Y=f"p{k}a_pre"),
        cell(f"Xdrv_p{k}a", "inv_8", "vdd", "30 switch gates", A=f"p{k}a_pre", Y=f"p{k}a"),
        cell(f"Xpre_p{k}ab", "inv_2", "vdd", "predriver", A=f"advance{k}_hn", Y=f"p{k}ab_pre"),
        cell(f"Xdrv_p{k}ab", "inv_8", "vdd", "30 switch gates", A=f"p{k}ab_pre", Y=f"p{k}ab"),
        cell(f"Xpre_p{k}", "inv_2", "vdd", "predriver", A=f"main{k}_h", Y=f"p{k}_pre"),
        cell(f"Xdrv_p{k}", "inv_8", "vdd", "30 switch gates", A=f"p{k}_pre", Y=f"p{k}"),
        cell(f"Xpre_p{k}b", "inv_2", "vdd", "predriver", A=f"main{k}_hn", Y=f"p{k}b_pre"),
        cell(f"Xdrv_p{k}b", "inv_8", "vdd", "30 switch gates", A=f"p{k}b_pre", Y=f"p{k}b"),
        cell(f"Xpre_p{k}ah", "inv_2", "vddh", "predriver on the boosted rail",
             A=f"advance{k}_h", Y=f"p{k}ah_pre"),
        cell(f"Xdrv_p{k}ah", "inv_4", "vddh", "eight 2 um memory-gate switches and wire",
             A=f"p{k}ah_pre", Y=f"p{k}ah"),
    ]


def pump_side(k, other):
    """one half of the doubler; it fires in phase k when fire is set"""
    fire = "fire_a" if k == 1 else "fire_b"
    return [
        cell(f"Xplate_gate{k}", "nand2_1", "vdd", "skipped cycles leave the plate low",
             A=f"main{k}_h", B=fire, Y=f"plate{k}_n"),
        cell(f"Xplate_drv{k}", "inv_2", "vdd", "slow edge into 1.2 pF", A=f"plate{k}_n", Y=f"plate{k}"),
        cell(f"Xtransfer_drv{k}", "inv_1", "vddh", "low closes the transfer switch",
             A=f"transfer{k}_h", Y=f"transfer{k}_gate"),
        cell(f"Xprecharge_drv{k}", "inv_1", "vddh", "low during the other phase",
             A=f"advance{other}_h", Y=f"precharge{k}_gate"),
        mos(f"Mprecharge{k}", "pmos", f"pump{k}", f"precharge{k}_gate", "vdd", "vddh", 6, 0.13,
            "recharges 1.2 pF by 0.5 V in 3 ns at slow_cold", ng=2),
        cap(f"Cfly{k}", f"pump{k}", f"plate{k}", 28, 28, "1.2 pF, 0.8 pC a cycle at slow_cold"),
        mos(f"Mtransfer{k}", "pmos", "vddh", f"transfer{k}_gate", f"pump{k}", "vddh", 16, 0.13,
            "100 Ohm, the plate's own edge sets the current", ng=4),
    ]


CIRCUIT = [
    ("clock input", [
        cell("Xclk_in", "inv_2", "vdd", "input buffer", A="clk", Y="clock_n"),
        cell("Xclk_buf", "inv_2", "vdd", "true clock", A="clock_n", Y="clock"),
    ]),
    ("phase 1 timing", phase_side(1, 2)),
    ("phase 2 timing", phase_side(2, 1)),
    ("level shifters, phase 1", level_shifter("advance1") + level_shifter("main1")
     + level_shifter("transfer1")),
    ("level shifters, phase 2", level_shifter("advance2") + level_shifter("main2")
     + level_shifter("transfer2")),
    ("phase 1 drivers", drivers(1)),
    ("phase 2 drivers", drivers(2)),
    ("pump, phase 1 half", pump_side(1, 2)),
    ("pump, phase 2 half", pump_side(2, 1)),
    ("reservoir and start-up pump", [
        cap("Cres", "vddh", "vss", 82, 82, "40 pF, 32 mV a pump cycle at 1.32 V", m=4),
        cell("Xstart_gate", "nand2_1", "vdd", "runs from the vdd domain alone",
             A="clock", B="fire_b", Y="start_plate_n"),
        cell("Xstart_drv", "inv_1", "vdd", "plate driver", A="start_plate_n", Y="start_plate"),
        mos("Mstart_charge", "nmos", "vdd", "vdd", "start_top", "vss", 1, 0.13,
            "diode, charges the start capacitor to vdd less a threshold"),
        cap("Cstart", "start_top", "start_plate", 12, 12, "0.2 pF, little ripple once running"),
        mos("Mstart_transfer", "pmos", "vddh", "vddh", "start_top", "vddh", 2, 0.13,
            "diode into vddh, about 1 V at slow_cold before the main pump runs"),
    ]),
    ("rail reference and comparator", [
        mos("Mref", "pmos", "ref_gate", "ref_gate", "vddh", "vddh", 1, 2,
            "2 uA, near the zero-temperature-coefficient density"),
        res("Rref_top", "ref_gate", "ref_tap", 354, "tap at 0.6 of vddh less one Vsg"),
        res("Rref_bottom", "ref_tap", "vss", 531, "460 kOhm in all"),
        res("Rdiv_top", "vddh", "sense", 1020, "sense takes about 0.29 of vddh"),
        res("Rdiv_supply", "vdd", "sense", 5600,
            "a little of vdd, so the trip spreads less over the process corners"),
        res("Rdiv_bottom", "sense", "vss", 450, "trip 1.48 to 1.59 V at ss"),
        mos("Mtail", "pmos", "tail", "ref_gate", "vddh", "vddh", 1, 2, "mirrors the 2 uA reference"),
        mos("Mpair_ref", "pmos", "load", "ref_tap", "tail", "vddh", 2, 1, "input pair"),
        mos("Mload", "nmos", "load", "load", "vss", "vss", 1, 2, "mirror load"),
        mos("Mpair_sense", "pmos", "compare", "sense", "tail", "vddh", 2, 1,
            "input pair, compare rises above the trip"),
        mos("Mload_out", "nmos", "compare", "load", "vss", "vss", 1, 2,
            "mirror load, holds compare low while vddh is too low to run the pair"),
        cell("Xcompare_out", "inv_1", "vdd", "high while vddh is below its trip",
             A="compare", Y="pump_request"),
        cell("Xfire_a", "dfrbp_1", "vdd", "decides each phase 1 pump cycle at the rising clock",
             CLK="clock", D="pump_request", RESET_B="vdd", Q="fire_a", Q_N="fire_a_n"),
        cell("Xfire_b", "dfrbp_1", "vdd", "decides each phase 2 cycle at the falling clock",
             CLK="clock_n", D="pump_request", RESET_B="vdd", Q="fire_b", Q_N="fire_b_n"),
    ]),
]

PORTS = "vdd vss clk p1 p1b p2 p2b p1a p1ab p2a p2ab p1ah p2ah".split()


def junctions(w, ng):
    """drain and source areas as the kit's cells give them, 0.34 um diffusion"""
    area = w * 0.34e-12
    perimeter = 2 * (w + ng * 0.34) * 1e-6
    return f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}"


def write(path):
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {generated by clockgen.py beside this file, edit that script} -400 -520 0 0 0.4 0.4 {}",
             "T {vddh is the boosted rail, held near 1.55 V at ss by skipping pump cycles}"
             " -400 -480 0 0 0.3 0.3 {}"]
    label = 0

    def pin(x, y, net, right):
        nonlocal label
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} "
                     f"{{name=l{label} sig_type=std_logic lab={net}}}")
        label += 1

    for index, port in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} -400 {-400 + 20 * index} 0 0 {{name=p{index} lab={port}}}")

    for column, (title, devices) in enumerate(CIRCUIT):
        x0 = column * 700
        lines.append(f"T {{{title}}} {x0 - 60} -140 0 0 0.4 0.4 {{}}")
        y = 0
        previous = None
        for device in devices:
            kind = device["type"]
            if kind == "cell":
                symbol = f"sg13g2_stdcells/sg13g2_{device['kind']}.sym"
                lines.append(f"C {{{symbol}}} {x0} {y} 0 0 {{name={device['name']} "
                             f"VDD={device['supply']} VSS=vss prefix=sg13g2_ }}")
                for name, net in device["pins"].items():
                    dx, dy = STDCELL_PINS[device["kind"]][name]
                    pin(x0 + dx, y + dy, net, dx > 0)
                step = 160 if device["kind"] in ("and3_1", "dfrbp_1") else 120
                lines.append(f"T {{{device['note']}}} {x0 + 110} {y - 10} 0 0 0.2 0.2 {{}}")
            elif kind in MOS_PINS:
                w, l, ng = device["w"], device["l"], device["ng"]
                lines.append(
                    f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x0} {y} 0 0 {{name={device['name']} "
                    f"l={l}u w={w}u ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X\n"
                    "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m "
                    "as=@as ad=@ad ps=@ps pd=@pd\"\n"
                    f"{junctions(w, ng)}}}")
                top = "s" if kind == "pmos" else "d"
                bottom = "d" if kind == "pmos" else "s"
                # a stack: wire this device's top terminal to the one above it
                if previous and previous[0] == device["pins"][top]:
                    lines.append(f"N {previous[1]} {previous[2]} {x0 + 20} {y - 30} "
                                 f"{{lab={device['pins'][top]}}}")
                for name, net in device["pins"].items():
                    dx, dy = MOS_PINS[kind][name]
                    pin(x0 + dx, y + dy, net, dx > 0)
                lines.append(f"T {{{device['name'][1:]} {w}/{l}: {device['note']}}} "
                             f"{x0 + 110} {y - 10} 0 0 0.2 0.2 {{}}")
                previous = (device["pins"][bottom], x0 + 20, y + 30)
                y += 120
                continue
            else:
                first, second = TWO_PINS[kind]
                if kind == "cap":
                    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x0} {y} 0 0 {{name={device['name']} "
                                 f"model=cap_cmim w={device['w']}u l={device['l']}u m={device['m']} "
                                 "spiceprefix=X}")
                    size = f"{device['w']}x{device['l']} um x{device['m']}"
                else:
                    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x0} {y} 0 0 {{name={device['name']} "
                                 f"w={device['w']}u l={device['l']}u model=rppd body=vss b=0 m=1 "
                                 "spiceprefix=X}")
                    size = f"{device['w']}/{device['l']} um"
                pin(x0, y - 30, device["pins"][first], True)
                pin(x0, y + 30, device["pins"][second], True)
                lines.append(f"T {{{device['name']} {size}: {device['note']}}} {x0 + 110} {y - 10} "
                             "0 0 0.2 0.2 {}")
                step = 120
            previous = None
            y += step
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(Path(__file__).with_name("clockgen.sch"))
