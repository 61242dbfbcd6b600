"""Parameters of the Akips channel model from block runs, and the model against the transistors at five charges."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path.cwd()
CHARGES_FC = [1.6, 4.8, 8.0, 11.2, 16.0]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]
RTL = ["model/akips_channel_model.sv", "model/akips_model_rig.sv", "model/akips_model_hit.sv", "rtl/akips_holdctl.sv",
       "tb/akips_sequencer.sv"]

# CHAIN TIMING
# The controls follow the controller's sequence: open, clear, release, armed, then the window closes
# seven cycles after the hit and the select switch closes three cycles later.
HIT = 1.0e-6
OPEN = HIT + 140e-9
SELECT = HIT + 200e-9
BOOST = 40e-9
STOP = HIT + 3.0e-6

# RAMP
# A slow current ramp brings the preamplifier output through the trip point at about 1 mV/us, so the
# discriminator's delay adds under 0.05 mV, and the reference filter (about 1 ms) moves by less.
RAMP_NA = 1.2
RAMP_CODES = (32, 40)

# Parallel ngspice runs, each on one thread.
WORKERS = 4

# RIG TIMING
STEP = 10e-9
DELAY_NS = 12
RIG_STOP = HIT + 1.5e-6

HEADER = """* {name}
.include {header}
.include {netlist}
.include {folder}/kit_cells.spice
.include {root}/benches/sensor.sp
.include {root}/circuits/akips_channel.sp
"""


def write_deck(folder, name, lines, figures):
    """Ends a deck's control block by echoing its figures, and writes it to the run folder."""
    lines = lines + ['echo "' + " ".join(f"{value} = $&{value}" for value in figures) + '"', ".endc", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def park_level(charge, vdd):
    """The far end of the shared input's range from where the held value lands."""
    return 0.2 if charge >= 8.0 else vdd - 0.3


def code_sources(code):
    bits = [(code >> bit) & 1 for bit in range(5, -1, -1)]
    return "\n".join(f"vthr{5 - index} thr{5 - index} 0 {{vdd*{bit}}}" for index, bit in enumerate(bits))


def pwl(name, node, edges, high_first=False):
    """A logic source at vdd level with 100 ps edges at the given times."""
    level = 1 if high_first else 0
    points = [f"0 {{vdd*{level}}}"]
    for time in edges:
        points.append(f"{time:.5e} {{vdd*{level}}}")
        level = 1 - level
        points.append(f"{time + 0.1e-9:.5e} {{vdd*{level}}}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def chain_deck(folder, name, charge, threshold_v, park, small):
    """The channel with its controls driven from the bench and one hit; each block's figures on its own nodes.

    Only the small hit decays to 1/e within the run, so only its deck measures t_fall.
    """
    before = HIT - 20e-9
    final = SELECT + 900e-9
    lines = [HEADER.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           folder=folder, root=ROOT),
             "vdd vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             code_sources(32),
             pwl("vrst", "rst_n", [200e-9]),
             pwl("vtrk", "trk", [300e-9, OPEN]),
             pwl("vpdr", "pd_rst", [600e-9], high_first=True),
             pwl("vpdo", "pd_off", [600e-9, 620e-9, OPEN]),
             pwl("vrd", "rd", [SELECT]),
             pwl("vboost", "boost", [SELECT, SELECT + BOOST]),
             pwl("vpre", "precharge", [SELECT], high_first=True),
             "xsens in 0 akips_sensor",
             f"xhit in 0 akips_hit q={charge}f t={HIT:.5e}",
             "xch vdd 0 in thr5 thr4 thr3 thr2 thr1 thr0 rst_n trk pd_rst pd_off rd boost hit aout akips_channel",
             "cadc aout 0 2p",
             "spark aout park precharge 0 park_switch",
             ".model park_switch sw vt=0.9 vh=0.1 ron=200 roff=1e12",
             f"vpark park 0 {park}",
             "",
             ".control",
             "set num_threads=1",
             "save v(xch.out) v(xch.xdisc.ref) v(xch.store) v(xch.hold) v(xch.fol) v(aout) v(hit) v(xch.trk) v(xch.rd)",
             f"tran 0.5n {STOP:.5e}",
             f"meas tran out0 find v(xch.out) at={before:.5e}",
             f"meas tran ref0 find v(xch.xdisc.ref) at={before:.5e}",
             f"meas tran store0 find v(xch.store) at={before:.5e}",
             f"meas tran hold0 find v(xch.hold) at={before:.5e}",
             f"meas tran fol0 find v(xch.fol) at={before:.5e}",
             f"meas tran out_peak max v(xch.out) from={HIT:.5e} to={HIT + 200e-9:.5e}",
             "let step = out_peak - out0",
             "let level10 = out0 + 0.1*step",
             "let level90 = out0 + 0.9*step",
             "let level80 = out0 + 0.8*step",
             "let level60 = out0 + 0.6*step",
             "let level_e = out0 + step/exp(1)",
             f"meas tran t10 when v(xch.out)=$&level10 rise=1 from={HIT:.5e}",
             f"meas tran t90 when v(xch.out)=$&level90 rise=1 from={HIT:.5e}",
             f"meas tran t80 when v(xch.out)=$&level80 fall=1 from={HIT:.5e}",
             f"meas tran t60 when v(xch.out)=$&level60 fall=1 from={HIT:.5e}",
             f"meas tran t90_fall when v(xch.out)=$&level90 fall=1 from={HIT:.5e}",
             "let overdrive = v(xch.out) - v(xch.xdisc.ref)",
             f"meas tran t_cross when overdrive={threshold_v:.6e} rise=1 from={HIT:.5e}",
             f"meas tran t_hit when v(hit)=0.9 rise=1 from={HIT:.5e}",
             f"meas tran t_open when v(xch.trk)=0.9 fall=1 from={HIT:.5e}",
             "let open_before = t_open - 1e-9",
             "let open_after = t_open + 50e-9",
             "let sampled = t_open + 60e-9 + 60e-9",
             "let early = t_open + 0.2e-6",
             "let late = t_open + 2.0e-6",
             "meas tran store_held find v(xch.store) at=$&open_before",
             "meas tran hold_before find v(xch.hold) at=$&open_before",
             "meas tran hold_after find v(xch.hold) at=$&open_after",
             "meas tran hold_sample find v(xch.hold) at=$&sampled",
             "meas tran hold_early find v(xch.hold) at=$&early",
             "meas tran hold_late find v(xch.hold) at=$&late",
             "meas tran store_early find v(xch.store) at=$&early",
             "meas tran store_late find v(xch.store) at=$&late",
             f"meas tran t_rd when v(xch.rd)=0.9 rise=1 from={HIT:.5e}",
             "let final = t_rd + 900e-9",
             "meas tran aout_final find v(aout) at=$&final",
             "meas tran fol_final find v(xch.fol) at=$&final",
             "meas tran hold_final find v(xch.hold) at=$&final",
             "let error = abs(v(aout) - aout_final)",
             "meas tran t_in10 when error=10m cross=LAST from=$&t_rd to=$&final",
             "meas tran t_in1 when error=1m cross=LAST from=$&t_rd to=$&final",
             f"meas tran t_fall when v(xch.out)=$&level_e fall=1 from={HIT:.5e}" if small else ""]
    return write_deck(folder, name, lines, chain_figures(small))


CHAIN_FIGURES = ["out0", "ref0", "store0", "hold0", "fol0", "out_peak", "t10", "t90", "t80", "t60", "t90_fall",
                 "t_cross", "t_hit", "t_open", "store_held", "hold_before", "hold_after", "hold_sample", "hold_early",
                 "hold_late", "store_early", "store_late", "t_rd", "aout_final", "fol_final", "hold_final", "t_in10",
                 "t_in1"]


def chain_figures(small):
    return CHAIN_FIGURES + (["t_fall"] if small else [])
RAMP_FIGURES = ["t_rise", "t_release", "trip", "release"]
RIG_FIGURES = ["fol0", "t_sample", "aout_sample"]


def ramp_deck(folder, name, code):
    """The channel with the hold path at rest and a slow input ramp through the trip point and back."""
    lines = [HEADER.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           folder=folder, root=ROOT),
             "vdd vdd 0 {vdd}",
             code_sources(code),
             pwl("vrst", "rst_n", [200e-9]),
             "vtrk trk 0 0",
             "vpdr pd_rst 0 {vdd}",
             "vpdo pd_off 0 0",
             "vrd rd 0 0",
             "vboost boost 0 0",
             "xsens in 0 akips_sensor",
             f"iramp in 0 pwl(0 0 1u 0 11u {RAMP_NA}n 21u 0)",
             "xch vdd 0 in thr5 thr4 thr3 thr2 thr1 thr0 rst_n trk pd_rst pd_off rd boost hit aout akips_channel",
             "cadc aout 0 2p",
             "",
             ".control",
             "set num_threads=1",
             "save v(xch.out) v(xch.xdisc.ref) v(hit)",
             "tran 10n 22u",
             "let overdrive = v(xch.out) - v(xch.xdisc.ref)",
             "meas tran t_rise when v(hit)=0.9 rise=1 from=1u",
             "meas tran t_release when v(hit)=0.9 fall=1 from=$&t_rise",
             "meas tran trip find overdrive at=$&t_rise",
             "meas tran release find overdrive at=$&t_release"]
    return write_deck(folder, name, lines, RAMP_FIGURES)


def rig_deck(folder, name, charge, park):
    """The whole channel with its controller and the ADC sequencer, one hit, up to readout start."""
    lines = [HEADER.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           folder=folder, root=ROOT),
             f".include {ROOT}/benches/rig.sp",
             f'.model holdctl d_cosim simulation="ivlng" delay={DELAY_NS}n sim_args=["{ROOT}/build/cosim/akips_channel.vvp" "+ack_ns=200"]',
             "vdd vdd 0 {vdd}",
             "vbench vbench 0 {vdd}",
             "vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})",
             "xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2",
             "xsens in 0 akips_sensor",
             f"xhit in 0 akips_hit q={charge}f t={HIT:.5e}",
             "xrig vdd rst_n in aout hit sample busy valid timeout done park akips_rig code=32",
             f"vpark park 0 {park}",
             "",
             ".control",
             "set num_threads=1",
             "save v(xrig.xch.fol) v(aout) v(sample)",
             "stop when v(sample) gt 0.9",
             f"tran {STEP:g} {RIG_STOP:.5e}",
             f"meas tran fol0 find v(xrig.xch.fol) at={HIT - 20e-9:.5e}",
             "meas tran t_sample when v(sample)=0.9 rise=1",
             "meas tran aout_sample find v(aout) at=$&t_sample"]
    return write_deck(folder, name, lines, RIG_FIGURES)


def simulate(folder, deck, names):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck.name}, see {deck.with_suffix('.log')}")
    return measure.read_figures(log, names)


def model_parameters(chain, ramps):
    """Model parameters from the block figures: chain runs keyed by charge, ramp runs keyed by code."""
    small, full = chain[CHARGES_FC[0]], chain[CHARGES_FC[-1]]
    small_step = small["out_peak"] - small["out0"]
    full_step = full["out_peak"] - full["out0"]
    trip = {code: ramps[code]["trip"] for code in RAMP_CODES}
    captured_small = small["store_held"] - small["store0"]
    captured_full = full["store_held"] - full["store0"]
    pd_gain = (captured_full - captured_small) / (full_step - small_step)
    small_pedestal = small["hold_sample"] - small["hold_before"]
    full_pedestal = full["hold_sample"] - full["hold_before"]
    pedestal_slope = (full_pedestal - small_pedestal) / (full["hold_before"] - small["hold_before"])
    swing = abs(full["aout_final"] - full["park"]) - 10e-3
    parameters = {
        "BASELINE_V": small["out0"],
        "GAIN_MV_FC": 1e3 * small_step / CHARGES_FC[0],
        "FULL_SCALE_MV": 1e3 * full_step,
        "RISE_NS": 1e9 * (small["t90"] - small["t10"]),
        "FALL_US": 1e6 * (small["t_fall"] - small["t90_fall"]) / (1 - math.log(1 / 0.9)),
        "SLEW_MV_US": 1e3 * 0.2 * full_step / (1e6 * (full["t60"] - full["t80"])),
        "THRESHOLD_MV": 1e3 * trip[32],
        "LSB_MV": 1e3 * (trip[40] - trip[32]) / 8,
        "HYSTERESIS_MV": 1e3 * (ramps[32]["trip"] - ramps[32]["release"]),
        "DISC_DELAY_NS": 1e9 * (small["t_hit"] - small["t_cross"]),
        "PD_OFFSET_MV": 1e3 * (small["store0"] - small["out0"]),
        "PD_GAIN": pd_gain,
        "PD_DEFICIT_MV": 1e3 * (pd_gain * small_step - captured_small),
        "PD_SAG_V_S": (full["store_early"] - full["store_late"]) / 1.8e-6,
        "PEDESTAL_SLOPE": pedestal_slope,
        "PEDESTAL_MV": 1e3 * (small_pedestal - pedestal_slope * (small["hold_before"] - small["hold0"])),
        "DROOP_V_S": (full["hold_early"] - full["hold_late"]) / 1.8e-6,
        "FOL_GAIN": (full["fol_final"] - small["fol0"]) / (full["hold_final"] - small["hold0"]),
        "SLEW_V_US": swing / (1e6 * (full["t_in10"] - full["t_rd"])),
        "SETTLE_NS": 1e9 * (full["t_in1"] - full["t_in10"]) / math.log(10),
    }
    parameters["FOL_OFFSET_V"] = small["fol0"] - parameters["FOL_GAIN"] * small["hold0"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is not finite")
    for name in ("GAIN_MV_FC", "FULL_SCALE_MV", "RISE_NS", "FALL_US", "SLEW_MV_US", "THRESHOLD_MV", "LSB_MV",
                 "HYSTERESIS_MV", "PD_GAIN", "FOL_GAIN", "SLEW_V_US", "SETTLE_NS"):
        if parameters[name] <= 0:
            raise ValueError(f"parameter {name} = {parameters[name]:g} is not positive")
    return parameters


def write_parameters(path, parameters):
    lines = [f"  .{name} ({value:.6g})" for name, value in parameters.items()]
    path.write_text("// Written by benches/model.py from this run's block figures.\n" + ",\n".join(lines) + "\n")


def model_steps(folder, vdd):
    image = folder / "model_hit.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "akips_model_hit", "-o", str(image)]
                           + [str(ROOT / path) for path in RTL], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model: {build.stdout}{build.stderr}")
    steps = {}
    for charge in CHARGES_FC:
        run = subprocess.run(["vvp", "-n", str(image), f"+charge_fc={charge}", f"+hit_ns={1e9 * HIT:.1f}",
                              f"+park_v={park_level(charge, vdd)}", f"+vdd={vdd}"],
                             cwd=folder, capture_output=True, text=True)
        name = f"model_{charge:g}fc".replace(".", "p")
        (folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise RuntimeError(f"the model failed at {charge} fC: {run.stdout}{run.stderr}")
        steps[charge] = measure.read_figures(run.stdout, ["held_step_v"])["held_step_v"]
    return steps


def agreement(model, transistors):
    """Largest difference of the model's held step from the transistors', in % of the transistors' step, signed."""
    if sorted(model) != sorted(transistors) or not model:
        raise ValueError("the model and the transistors were not run at the same charges")
    worst = 0.0
    for charge, step in transistors.items():
        if step <= 0:
            raise ValueError(f"the transistors' held step at {charge} fC is not positive")
        error = 100.0 * (model[charge] - step) / step
        if abs(error) > abs(worst):
            worst = error
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    (folder / "kit_cells.spice").write_text("".join(measure.kit_cell(library, name) for name in KIT_CELLS))

    # BLOCK RUNS AND THE TRANSISTOR CHANNEL
    # Each ngspice run takes one thread. The ramps and the whole-channel runs need nothing from each
    # other, and the chain runs need the trip point at code 32.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ramp_runs = {code: pool.submit(simulate, folder, ramp_deck(folder, f"ramp_code{code}", code), RAMP_FIGURES)
                     for code in RAMP_CODES}
        channel_runs = {}
        for charge in CHARGES_FC:
            name = f"channel_{charge:g}fc".replace(".", "p")
            deck = rig_deck(folder, name, charge, park_level(charge, vdd))
            channel_runs[charge] = pool.submit(simulate, folder, deck, RIG_FIGURES)
        ramps = {code: run.result() for code, run in ramp_runs.items()}

        chain_runs = {}
        for charge in (CHARGES_FC[0], CHARGES_FC[-1]):
            name = f"chain_{charge:g}fc".replace(".", "p")
            small = charge == CHARGES_FC[0]
            deck = chain_deck(folder, name, charge, ramps[32]["trip"], park_level(charge, vdd), small)
            chain_runs[charge] = pool.submit(simulate, folder, deck, chain_figures(small))
        chain = {}
        for charge, run in chain_runs.items():
            chain[charge] = run.result()
            chain[charge]["park"] = park_level(charge, vdd)
        channel = {charge: run.result() for charge, run in channel_runs.items()}

    parameters = model_parameters(chain, ramps)
    write_parameters(folder / "model_parameters.svh", parameters)
    transistors = {charge: figures["aout_sample"] - figures["fol0"] for charge, figures in channel.items()}

    # MODEL
    modelled = model_steps(folder, vdd)

    for name, value in parameters.items():
        print(f"# {name} = {value:.6g}")
    for charge in CHARGES_FC:
        print(f"# {charge:g} fC: held step {1e3 * transistors[charge]:.3f} mV on transistors, "
              f"{1e3 * modelled[charge]:.3f} mV in the model")
    worst = agreement(modelled, transistors)
    print(f"# worst signed difference {worst:+.4f} %")
    print(f"error_pct = {abs(worst):.4f}")
    print(f"gain_mv_fc = {parameters['GAIN_MV_FC']:.4f}")
    print(f"threshold_mv = {parameters['THRESHOLD_MV']:.4f}")
    print(f"hysteresis_mv = {parameters['HYSTERESIS_MV']:.4f}")
    print(f"pd_deficit_mv = {parameters['PD_DEFICIT_MV']:.4f}")
    print(f"follower_gain = {parameters['FOL_GAIN']:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
