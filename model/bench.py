#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py : Verilog-A model characterisation and agreement bench
# ------------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "trim"))

import fit
import measure
import simulator
import trim

MODULES = ("pa_switch_va", "pa_trim_va")
NETWORK = ("network/feed.spice", "network/pad.spice", "network/tank.spice",
           "network/lmatch.spice", "network/loads.spice")

# switch sweeps, gate voltages as shares of the supply
GATE_SHARES  = (0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0)
FORCED_DRAIN = 0.01
SWEEP_STEP   = 0.02
SWEEP_LOW    = -1.0
SWEEP_HIGH   = 1.0

# C(V) ramp, 0.1 V/ns through 50 ohm, read on a 0.25 V grid
RAMP_START   = 5e-9
RAMP_RATE    = 0.1e9
RAMP_TOP     = 4.5             # times the supply
CV_STEP      = 0.25
CV_TOP       = 4.0             # times the supply

# gate waveform, edges averaged over settled cycles
GATE_SETTLED = 6
GATE_CYCLES  = 4

POINTS = [("code", code) for code in trim.CODES] + [("phase", load) for load in trim.LOAD_PHASES]


class BenchError(RuntimeError):
    """The bench could not produce a figure."""


# ==============================================================================
# Decks
# ==============================================================================

def sources():
    """Model header and cell netlist that signoff supplies."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = trim.read_text(netlist, "cell netlist")
    for cell in trim.LEAF_CELLS:
        if f".subckt {cell} " not in text.lower():
            raise BenchError(f"the cell netlist has no subcircuit {cell}")
    return trim.read_text(header, "model header"), text


def block_deck(header, cells, supply, temperature):
    ramp_stop = RAMP_START + RAMP_TOP * supply / RAMP_RATE
    lines = [
        "ocotillo_pa model characterisation, pa_switch and pa_trim",
        header,
        cells,
        f".temp {temperature:g}",
        "",
        "* on-resistance against gate voltage, damp low",
        f"Vgon    g_on    0       {supply:g}",
        "Rgon    g_on    g_on_x  10",
        "Vdon    dm_on   0       0",
        "Rdon    dm_on   damp_on 1k",
        f"Vforce  f_on    0       {FORCED_DRAIN:g}",
        "Rforce  f_on    d_on    1",
        "Xon     d_on    g_on_x  damp_on  0  pa_switch",
        "",
        "* drain forced both ways, gate high and gate low",
        "Vsweep  sw      0       0",
        "Vshigh  sw      d_hi    0",
        "Vslow   sw      d_lo    0",
        f"Vghi    g_hi    0       {supply:g}",
        "Rghi    g_hi    g_hi_x  10",
        "Vglo    g_lo    0       0",
        "Rglo    g_lo    g_lo_x  10",
        "Vdsw    dm_sw   0       0",
        "Rdhi    dm_sw   damp_hi 1k",
        "Rdlo    dm_sw   damp_lo 1k",
        "Xhigh   d_hi    g_hi_x  damp_hi  0  pa_switch",
        "Xlow    d_lo    g_lo_x  damp_lo  0  pa_switch",
        "",
        "* drain ramp for C(V), gate and damp low, 50 ohm",
        f"Vramp   r_src   0       pwl(0 0 {RAMP_START:g} 0 {ramp_stop:g} {RAMP_TOP * supply:g})",
        "Rramp   r_src   d_off   50",
        "Xoff    d_off   g_lo_x  damp_lo  0  pa_switch",
        "",
        "* gate charge seen at the drain, gate low and gate high, drain held near vss",
        f"Vcg0    cg0     0       dc 0 ac 1",
        "Rcg0    cg0     g_cg0   10",
        f"Vcg1    cg1     0       dc {supply:g} ac 1",
        "Rcg1    cg1     g_cg1   10",
        f"Vdcg    dcg     0       {FORCED_DRAIN:g}",
        "Vscg0   dcg     d_cg0   0",
        "Vscg1   dcg     d_cg1   0",
        "Xcg0    d_cg0   g_cg0   damp_lo  0  pa_switch",
        "Xcg1    d_cg1   g_cg1   damp_lo  0  pa_switch",
        "",
        "* trim bank at every code, drain at the supply through a choke, 50 ohm AC drive",
    ]
    for code in trim.CODES:
        bits = trim.code_bits(code)
        lines += [
            f"Vbias{code}  bias{code}  0  {supply:g}",
            f"Lbias{code}  bias{code}  td{code}  10u",
            f"Vac{code}    ac{code}    0  dc 0 ac 1",
            f"Rac{code}    ac{code}    ai{code}  50",
            f"Cac{code}    ai{code}    td{code}  10p",
            f"Vsense{code} td{code}    tb{code}  0",
        ]
        for bit in range(3):
            level = supply * bits[f"b{bit}"]
            lines += [f"Vt{code}{bit}  ts{code}{bit}  0  {level:g}",
                      f"Rt{code}{bit}  ts{code}{bit}  t{code}{bit}  1k"]
        lines.append(f"Xtrim{code} tb{code} t{code}0 t{code}1 t{code}2 trim_vdd 0 pa_trim")
    lines += [
        f"Vtrim   trim_sup 0      {supply:g}",
        "Rtrim   trim_sup trim_vdd 0.2",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gate_deck(header, cells, supply, temperature):
    """The macro with its drain held at the supply, sources as in pa_bench.spice.

    The drain is held so that the gate is seen as the driver alone delivers
    it. The gate charge of the switch model carries the drain's coupling.
    """
    on = trim.ENABLE_AT
    lines = [
        "ocotillo_pa model characterisation, switch gate from the driver",
        header,
        cells,
        f".include {ROOT / 'cells/ocotillo_pa.spice'}",
        f".temp {temperature:g}",
        "",
        "* supplies, 0.2 ohm each",
        f"Vbuf    sup_buf 0        {supply:g}",
        "Rbuf    sup_buf vdd_buf  0.2",
        f"Vdrv    sup_drv 0        {supply:g}",
        "Rdrv    sup_drv vdd_drv  0.2",
        "",
        "* carrier, 50 ohm, 100 ps edges, en through 1 kohm",
        f"Vrf     rf_src  0        pulse(0 {supply:g} 0 100p 100p {trim.PERIOD / 2 - 100e-12:.6g} {trim.PERIOD:.8g})",
        "Rrf     rf_src  rf_in    50",
        f"Ven     en_src  0        pwl(0 0 {on:g} 0 {on + 200e-12:g} {supply:g})",
        "Ren     en_src  en       1k",
        "Vsl     sl_src  0        0",
        "Rsl     sl_src  sleep    1k",
        "Vtr     tr_src  0        0",
        "Rt0     tr_src  trim0    1k",
        "Rt1     tr_src  trim1    1k",
        "Rt2     tr_src  trim2    1k",
        "",
        "* drain held at the supply",
        f"Vdrain  d_src   0        {supply:g}",
        "Rdrain  d_src   drain    100",
        "",
        "Xpa     rf_in en sleep trim0 trim1 trim2 drain vdd_buf vdd_drv 0  ocotillo_pa",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gate_lines(gate, period=trim.PERIOD):
    """The measured gate period as a repeated PWL source, for a carrier of this period."""
    points, delay = fit.gate_pwl(gate, period)
    return (["* switch gate as the driver delivers it, one period repeated",
             "Vgate   g_src   0        pwl("]
            + [f"+ {time:.6g} {level:.5g}" for time, level in points]
            + [f"+ ) r=0 td={delay:.6g}"])


def model_deck(card, gate, supply, temperature, cext, gate_source=None):
    """Switch and trim modules on the same network and loads as pa_bench.spice.

    gate_source replaces the measured gate at the carrier, for the records
    that run another frequency or an FSK burst.
    """
    lines = [
        "ocotillo_pa Verilog-A model on the output network",
        f".include {card}",
        *[f".include {ROOT / path}" for path in NETWORK],
        ".param code = 0  load = 0",
        f".param vdd = {supply:g}",
        f".temp {temperature:g}",
        "",
        "* drain supply, 0.2 ohm",
        "Vpa     sup_pa  0        {vdd}",
        "Rpa     sup_pa  vdd_pa   0.2",
        "",
        *(gate_source if gate_source is not None else gate_lines(gate)),
        "Rgate   g_src   gate     1",
        "",
        "Nswitch drain   gate     0        pa_switch_model",
        "Ntrim   drain   0        pa_trim_model  code={code}",
        f"Xpad    drain   0        pa_pad   cext={cext:g}",
        "Xfeed   drain   vdd_pa   pa_feed",
        "Xtank   drain   match    pa_tank",
        "Xmatch  match   out      0        pa_lmatch",
        "",
        "* loads, one connected at a time",
    ]
    for load in range(5):
        lines.append(f"Rs{load}     out     o{load}       {{load == {load} ? 1m : 1g}}")
    lines += [
        "Xl0     o0      0        pa_load_50",
        "Xl1     o1      0        pa_load_vswr_000",
        "Xl2     o2      0        pa_load_vswr_090",
        "Xl3     o3      0        pa_load_vswr_180",
        "Xl4     o4      0        pa_load_vswr_270",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Characterisation
# ==============================================================================

def characterise_blocks(sim, supply, temperature):
    # channel gain and threshold
    step = (GATE_SHARES[1] - GATE_SHARES[0]) * supply
    sim.run(f"dc vgon {GATE_SHARES[0] * supply:.6g} {(GATE_SHARES[-1] + 0.01) * supply:.6g} {step:.6g}")
    gates = sim.vector("v(g_on_x)")
    conductance = -sim.vector("i(vforce)") / sim.vector("v(d_on)")
    if gates.size != len(GATE_SHARES):
        raise BenchError(f"the gate sweep gave {gates.size} points, not {len(GATE_SHARES)}")

    # output curve, reverse conduction and body diode
    sim.run(f"dc vsweep {SWEEP_LOW:g} {SWEEP_HIGH:g} {SWEEP_STEP:g}")
    drain = sim.vector("v(sw)")
    high = sim.vector("i(vshigh)")
    low = sim.vector("i(vslow)")
    forward = drain > 0.5 * SWEEP_STEP
    channel = fit.fit_channel(gates, conductance, drain[forward], high[forward], supply)
    reverse = drain < -0.5 * SWEEP_STEP

    # The gate-low sweep holds the reverse channel as well as the diode, so
    # the fitted channel is taken off before the diode fit.
    body = -low[reverse] + fit.channel_current(channel, 0.0, drain[reverse])
    diode = fit.fit_diode(-drain[reverse], body, temperature)

    # drain C(V), quasi-static along the ramp
    stop = RAMP_START + RAMP_TOP * supply / RAMP_RATE
    sim.run(f"tran 50p {stop + 1e-9:g}")
    time = sim.vector("time")
    ramp = sim.vector("v(d_off)")
    current = -sim.vector("i(vramp)")
    levels = np.arange(CV_STEP, CV_TOP * supply + 1e-9, CV_STEP)
    capacitance = capacitance_along(time, ramp, current, levels)
    charge = fit.fit_capacitance(levels, capacitance)
    reached = measure.crossings(time, ramp, levels[-1], "rise")[0]
    stored = (measure.average(time, current, RAMP_START, reached) * (reached - RAMP_START),
              float(fit.junction_charge(charge, levels[-1])))

    # gate charge at the drain, then the trim bank admittance, at the carrier
    sim.run(f"ac lin 1 {trim.CARRIER:g} {trim.CARRIER:g}")
    omega = 2 * np.pi * trim.CARRIER
    coupling = []
    for state in range(2):
        sim.command(f"let c_gate{state} = -imag(i(vscg{state})) / {omega:.10g}")
        coupling.append(sim.vector(f"c_gate{state}")[0])
    gate_charge = fit.gate_charge(*coupling)

    # The C(V) ramp holds the gate at AC ground, so it counts the overlap once.
    charge["clin"] -= gate_charge["cgd"]
    if charge["clin"] < 0.0:
        raise BenchError("the gate overlap exceeds the linear part of the drain capacitance")

    bank = {}
    for code in trim.CODES:
        sim.command(f"let y_real{code} = real(i(vsense{code}) / v(tb{code}))")
        sim.command(f"let y_imag{code} = imag(i(vsense{code}) / v(tb{code}))")
        real, imaginary = sim.vector(f"y_real{code}")[0], sim.vector(f"y_imag{code}")[0]
        if real <= 0.0 or imaginary <= 0.0:
            raise BenchError(f"the trim bank at code {code} is not a lossy capacitor: "
                             f"{real:.3g} + j{imaginary:.3g} S")
        bank[code] = (imaginary / omega, imaginary / real)

    return {
        "switch": {**channel, "vsmooth": fit.SMOOTHING, **gate_charge, **diode, **charge, "fc": 0.5},
        "bank": bank,
        "sweeps": {"drain": drain, "high": high, "low": low, "top": levels[-1], "stored": stored},
    }


def capacitance_along(time, voltage, current, levels):
    """i / (dv/dt) at each level on a rising ramp, from the first crossing."""
    slope = np.gradient(voltage, time)
    values = []
    for level in levels:
        hits = measure.crossings(time, voltage, level, "rise")
        if hits.size == 0:
            raise BenchError(f"the drain ramp never reaches {level:g} V")
        values.append(np.interp(hits[0], time, current) / np.interp(hits[0], time, slope))
    return np.array(values)


def characterise_gate(sim):
    sim.command("save v(xpa.gate)")
    settled = trim.ENABLE_AT + GATE_SETTLED * trim.PERIOD
    stop = settled + (GATE_CYCLES + 1) * trim.PERIOD
    sim.run(f"tran 2p {stop:g} 0 {trim.MAX_STEP:g}")
    return fit.gate_waveform(sim.vector("time"), sim.vector("v(xpa.gate)"), trim.PERIOD, settled, GATE_CYCLES)


# ==============================================================================
# Model card
# ==============================================================================

SWITCH_CARD = ("vth", "kp", "theta", "vc", "vsmooth", "cgd", "cch", "isat", "nd", "rd", "clin", "cj0", "pb",
               "mj", "fc")


def bank_card(bank):
    values = {}
    for code, (capacitance, quality) in sorted(bank.items()):
        values[f"c{code}"], values[f"r{code}"] = fit.trim_series(capacitance, quality, trim.CARRIER)
    return values


def card_text(switch, trim_values):
    def model(name, module, values):
        lines = [f".model {name} {module}"]
        lines += [f"+ {key:<8} = {value:.6g}" for key, value in values.items()]
        return lines
    lines = ["* Verilog-A model parameters from the extracted blocks"]
    lines += model("pa_switch_model", "pa_switch_va", {key: switch[key] for key in SWITCH_CARD})
    lines += model("pa_trim_model", "pa_trim_va", trim_values)
    return "\n".join(lines) + "\n"


def compile_modules(work):
    for module in MODULES:
        source = ROOT / "model" / f"{module}.va"
        target = work / f"{module}.osdi"
        result = subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(target), str(source)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise BenchError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
        yield target


# ==============================================================================
# Runs
# ==============================================================================

def output_power(record):
    """Fundamental at the load in dBm, measured as trim.py's figures() does."""
    power = measure.fundamental_power(record["time"], record["v(out)"], trim.LOAD_RESISTANCE, trim.CARRIER,
                                      trim.WINDOW_START, trim.WINDOW_CYCLES)
    return measure.dbm(power)


def transistor_points(bench, supply, temperature, cext):
    """Eight codes at 50 ohm, then the four 2:1 phases at the most efficient code."""
    table, powers = {}, []
    for code in trim.CODES:
        record = bench.run(supply, temperature, trim.STOP_TIME, load=0, cycles=1e9, stuck=0, cext=cext,
                           **trim.code_bits(code), **trim.bursts(1))
        table[code] = trim.figures(record)
        powers.append(output_power(record))
    chosen = trim.best_code(table)
    for load in trim.LOAD_PHASES:
        record = bench.run(supply, temperature, trim.STOP_TIME, load=load, cycles=1e9, stuck=0, cext=cext,
                           **trim.code_bits(chosen), **trim.bursts(1))
        powers.append(output_power(record))
    return chosen, table, powers


def load_model(sim, deck):
    """Load the model deck, refusing a card parameter that the module lacks."""
    mark = len(sim.lines)
    sim.load(deck)
    ignored = [line for line in sim.messages_since(mark) if "unrecognized parameter" in line.lower()]
    if ignored:
        raise BenchError("the model card holds parameters that the modules ignore:\n  " + "\n  ".join(ignored))


def model_points(sim, chosen):
    powers = []
    for kind, value in POINTS:
        code, load = (value, 0) if kind == "code" else (chosen, value)
        sim.set_parameter("code", code)
        sim.set_parameter("load", load)
        sim.reset()
        sim.command("save v(out)")
        sim.run(f"tran {trim.MAX_STEP:g} {trim.STOP_TIME:g} 0 {trim.MAX_STEP:g}")
        powers.append(output_power({"time": sim.vector("time"), "v(out)": sim.vector("v(out)")}))
    return powers


# ==============================================================================
# Report
# ==============================================================================

def point_label(kind, value, chosen):
    if kind == "code":
        return f"code {value}, 50 ohm"
    return f"code {chosen}, 2:1 at {trim.LOAD_PHASES[value]:3d} deg"


def reverse_checks(switch, sweeps, supply, temperature):
    """Extracted and model drain current at two reverse drain voltages, in mA."""
    rows = []
    for level, gate, measured in ((-0.3, supply, sweeps["high"]), (-0.7, 0.0, sweeps["low"])):
        extracted = -float(np.interp(level, sweeps["drain"], measured))
        model = fit.diode_current(switch, -level, temperature) - fit.channel_current(switch, gate, level)
        rows.append((level, gate, 1e3 * extracted, 1e3 * float(model)))
    return rows


def report(parameters, gate, chosen, table, transistor, model, supply, temperature):
    switch, bank = parameters["switch"], parameters["bank"]
    print(f"* switch channel: vth = {switch['vth']:.4g} V, kp = {switch['kp'] * 1e3:.4g} mA/V2, "
          f"theta = {switch['theta']:.4g} /V, vc = {switch['vc']:.4g} V")
    print(f"* switch body diode: isat = {switch['isat']:.4g} A, nd = {switch['nd']:.4g}, rd = {switch['rd']:.4g} ohm")
    for level, gate_level, extracted, ours in reverse_checks(switch, parameters["sweeps"], supply, temperature):
        print(f"* drain at {level:g} V, gate at {gate_level:g} V: {extracted:.3f} mA out of the extracted "
              f"switch, {ours:.3f} mA out of the model")
    print(f"* switch gate charge: cgd = {switch['cgd'] * 1e15:.4g} fF, cch = {switch['cch'] * 1e15:.4g} fF")
    print(f"* switch drain charge: clin = {switch['clin'] * 1e15:.4g} fF, cj0 = {switch['cj0'] * 1e15:.4g} fF, "
          f"pb = {switch['pb']:.4g} V, mj = {switch['mj']:.4g}")
    extracted, fitted = parameters["sweeps"]["stored"]
    print(f"* drain charge from 0 to {parameters['sweeps']['top']:g} V with the gate low: {extracted * 1e12:.4f} pC "
          f"on the extracted switch, {fitted * 1e12:.4f} pC in the model")
    for code in trim.CODES:
        print(f"* trim code {code}: {bank[code][0] * 1e15:.2f} fF, Q = {bank[code][1]:.1f}")
    print(f"* switch gate: {gate['low']:.3f} to {gate['high']:.3f} V, rise {gate['rise'] * 1e12:.1f} ps, "
          f"fall {gate['fall'] * 1e12:.1f} ps, duty {100 * gate['duty']:.2f} %, first rise {gate['first_rise'] * 1e9:.3f} ns")
    print(f"* code {chosen} has the highest overall efficiency at 50 ohm "
          f"({table[chosen]['overall_eff_pct']:.3f} %)")

    print("*  point  run                           transistor dBm   model dBm   difference dB")
    for number, ((kind, value), ours, theirs) in enumerate(zip(POINTS, transistor, model), start=1):
        print(f"*  {number:5d}  {point_label(kind, value, chosen):<28}  {ours:14.3f}   {theirs:9.3f}   {theirs - ours:13.3f}")
    index, error = fit.worst_point(transistor, model)
    print("* points 1 to 8 are codes 0 to 7 at 50 ohm, and points 9 to 12 the 2:1 phases 0, 90, 180 and 270")
    print("* degrees at the chosen code. pout is the fundamental of v(out) over 50 ohm, in the trim bench's window.")
    print(f"pout_error_db = {error:.4f}")
    print(f"transistor_runs = {len(transistor)}")
    print(f"worst_point = {index + 1}")


def save_parameters(work, parameters, gate, supply, temperature, chosen):
    switch = {key: parameters["switch"][key] for key in SWITCH_CARD}
    trim_values = bank_card(parameters["bank"])
    card = work / "pa_model.lib"
    card.write_text(card_text(switch, trim_values))
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "supply_v": supply,
        "temperature_c": temperature,
        "code": chosen,
        "switch": switch,
        "trim": trim_values,
        "trim_ac": {str(code): {"capacitance_f": c, "quality": q} for code, (c, q) in parameters["bank"].items()},
        "gate": gate,
    }
    (work / "pa_model.json").write_text(json.dumps(record, indent=2) + "\n")
    return card


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog-A model of the Ocotillo PA switch and trim bank.")
    parser.add_argument("--cext-ff", type=float, default=100.0, help="external drain capacitance, fF")
    arguments = parser.parse_args(argv)
    cext = arguments.cext_ff * 1e-15

    try:
        supply, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"bench.py: SIGNOFF_VDD and SIGNOFF_TEMP must both be numbers: {error}", file=sys.stderr)
        return 1

    try:
        work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
        work.mkdir(parents=True, exist_ok=True)
        header, cells = sources()
        libraries = list(compile_modules(work))

        with simulator.Simulator(log_path=work / "model.ngspice.log") as sim:
            for library in libraries:
                sim.command(f"osdi {library}")

            # blocks
            deck = work / "blocks.sp"
            deck.write_text(block_deck(header, cells, supply, temperature))
            sim.load(deck)
            parameters = characterise_blocks(sim, supply, temperature)

            deck = work / "gate.sp"
            deck.write_text(gate_deck(header, cells, supply, temperature))
            sim.load(deck)
            gate = characterise_gate(sim)

            # whole circuit on transistors
            deck = work / "transistors.sp"
            deck.write_text(trim.deck_text(os.environ.get("SIGNOFF_PROCESS", "tt")))
            sim.load(deck)
            chosen, table, transistor = transistor_points(trim.Bench(sim), supply, temperature, cext)

            # the same points on the model
            card = save_parameters(work, parameters, gate, supply, temperature, chosen)
            deck = work / "model.sp"
            deck.write_text(model_deck(card, gate, supply, temperature, cext))
            load_model(sim, deck)
            model = model_points(sim, chosen)

        report(parameters, gate, chosen, table, transistor, model, supply, temperature)
    except (BenchError, fit.FitError, trim.TrimError, simulator.SimulationError, measure.MeasurementError,
            OSError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
