"""Whole hold cycles of the Akips channel at one corner: INL, switch stress and the pile-up cases."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import switch_stress  # noqa: E402

ROOT = Path.cwd()
CHARGES_FC = [1.6, 3.2, 4.8, 6.4, 8.0, 11.2, 14.4, 16.0]
MODEL_CHARGES_FC = [1.6, 4.8, 8.0, 11.2, 16.0]
FULL_SCALE_FC = 16.0
ABOVE_RANGE_FC = 32.0

# RUN LENGTH
# Each run stops once the channel has re-armed after its last hit (the sequencer's done), and never
# later than LONGEST. A channel that never re-arms fails the run through its t_rearm measure. The
# sweep's charges between the smallest and full scale stop READOUT after their hit, once the readout
# has released the hold: their recovery is that of the others, which run whole.
CYCLE = 20e-9
FIRST_HIT = 1.0e-6
AFTER_REFRESH = 6.5e-6
ACK_NS = 200
LONGEST = 60e-6
READOUT = 1.5e-6

# Parallel ngspice runs, each on one thread.
WORKERS = 3

# TIME STEP
# The controller's outputs leave 12 ns after the clock edge, more than the 10 ns step limit, because
# d_cosim truncates a step that would pass an output change by more than its delay. Against 2 ns and
# 3 ns the held value moved by 0.05 mV and the run took half the time.
STEP = 10e-9
DELAY_NS = 12

SWITCH = "xrig.xch.xsw"
SWITCH_PORTS = {"vdd": "vdd", "vss": "0", "a": "xrig.xch.store", "b": "xrig.xch.hold", "trk": "xrig.xch.trk"}
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]


def hit_lines(hits):
    return "\n".join(f"xhit{index} in 0 akips_hit q={charge}f t={time:.4e}" for index, (charge, time) in enumerate(hits))


def reset_source(pulses):
    points = ["0 0", "200n 0", "200.1n {vdd}"]
    for start, width in pulses:
        points += [f"{start:.4e} {{vdd}}", f"{start + 0.1e-9:.4e} 0",
                   f"{start + width:.4e} 0", f"{start + width + 0.1e-9:.4e} {{vdd}}"]
    return "vrst rst_src 0 pwl(" + " ".join(points) + ")"


def write_deck(folder, name, hits, armings, pulses=(), park=None, samples=1, nodes=(), ack_ns=ACK_NS, late=None,
               rearm=2, whole=True, switch=True):
    """A whole-cycle deck of the channel and its controller; the figures are echoed as name = value.
    Without switch the deck reads no net inside the switch, which a flat extraction does not name."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    park = "{vdd-0.3}" if park is None else park
    first = hits[0][1]
    measures = [
        f"meas tran out0 find v(xrig.xch.out) at={first - 20e-9:.4e}",
        f"meas tran fol0 find v(xrig.xch.fol) at={first - 20e-9:.4e}",
        f"meas tran out_peak max v(xrig.xch.out) from={first:.4e} to={first + 200e-9:.4e}",
        f"meas tran t_open when v(xrig.trk)=0.9 fall=1 from={first:.4e}",
        *(["let drive = v(xrig.xch.xsw.gate) - v(xrig.xch.store)", "let before_open = t_open - 1e-9",
           "meas tran gate_drive find drive at=$&before_open"] if switch else []),
        f"meas tran t_ready when v(busy)=0.9 fall={rearm - 1}",
        *([f"meas tran t_rearm when v(busy)=0.9 fall={rearm}"] if whole else []),
        *(["meas tran gate_max max v(xrig.xch.xsw.gate)"] if switch else []),
    ]
    for index in range(1, samples + 1):
        measures += [f"meas tran t_sample{index} when v(sample)=0.9 rise={index}",
                     f"meas tran aout{index} find v(aout) at=$&t_sample{index}"]
    measures.append("meas tran hold1 find v(xrig.xch.hold) at=$&t_sample1")
    late = first + 0.15e-6 if late is None else late
    measures.append(f"meas tran aout_late find v(aout) at={late:.4e}")
    echo = " ".join(f"{value} = $&{value}" for value in
                    ["out0", "fol0", "out_peak"] + (["gate_drive", "gate_max"] if switch else []) + ["hold1", "t_ready"]
                    + (["t_rearm"] if whole else []) + ["aout_late"] + [f"t_sample{i}" for i in range(1, samples + 1)] + [f"aout{i}" for i in range(1, samples + 1)])
    probes = " ".join(f"v({net})" for net in nodes)
    text = f"""* {name}
.include {header}
.include {netlist}
.include {folder}/kit_cells.spice
.include {ROOT}/benches/sensor.sp
.include {ROOT}/benches/rig.sp
.include {ROOT}/circuits/akips_channel.sp
.model holdctl d_cosim simulation="ivlng" delay={DELAY_NS}n sim_args=["{ROOT}/build/cosim/akips_channel.vvp" "+ack_ns={ack_ns}" "+armings={armings}"]

vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
{reset_source(pulses)}
xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

xsens in 0 akips_sensor
{hit_lines(hits)}

xrig vdd rst_n in aout hit sample busy valid timeout done park akips_rig code=32
vpark park 0 {park}

.control
set num_threads=1
{"stop when v(done) gt 0.9" if whole else ""}
tran {STEP:g} {(LONGEST if whole else first + READOUT):.4e}
{chr(10).join(measures)}
echo "{echo}"
{f"set wr_vecnames{chr(10)}set wr_singlescale{chr(10)}wrdata {folder}/{name}.stress {probes}" if probes else ""}
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def run(folder, name, hits, armings, lost_ok=False, **options):
    """One whole-cycle run; with lost_ok a last hit that was never held reads as None, not as a failure."""
    nodes = options.pop("nodes")
    deck = write_deck(folder, name, hits, armings, nodes=nodes, **options)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    samples = options.get("samples", 1)
    names = ["out0", "fol0", "out_peak"] + (["gate_drive", "gate_max"] if options.get("switch", True) else []) \
        + ["hold1", "t_ready"] \
        + (["t_rearm"] if options.get("whole", True) else []) + ["aout_late"] \
        + [f"aout{i}" for i in range(1, samples + (0 if lost_ok else 1))]
    figures = measure.read_figures(log, names)
    if lost_ok:
        last = f"aout{samples}"
        try:
            figures.update(measure.read_figures(log, [last]))
        except ValueError:
            figures[last] = None
    if figures["t_ready"] > hits[0][1] - 0.1e-6:
        raise RuntimeError(f"{name}: the channel was not armed before its first hit")
    if not nodes:
        return figures
    columns = switch_stress.read_waveforms(folder / f"{name}.stress")
    worst = switch_stress.worst_pair(os.environ["SIGNOFF_NETLIST"], columns, SWITCH, SWITCH_PORTS)
    figures["stress"] = (worst[0], f"{worst[1]} {worst[2]}")
    return figures


def held_error(held, idle, isolated, full_scale, case):
    """Error of a 1.6 fC step against the isolated one, in % of full scale; a hit never held counts as zero."""
    if held is None:
        print(f"# {case}: the 1.6 fC hit was never held, so its step counts as zero")
        return -100 * isolated / full_scale
    return 100 * ((held - idle) - isolated) / full_scale


def switch_nets():
    """Every net of the simulated switch whose voltage the stress needs."""
    ports, devices = switch_stress.read_devices(os.environ["SIGNOFF_NETLIST"])
    inner = sorted({node for _, terminals in devices for _, node in terminals if node not in ports})
    return [f"{SWITCH}.{node}" for node in inner] + [net for net in SWITCH_PORTS.values() if net != "0"]


def model_charges(folder, nodes):
    """Only the model's five charges, each up to its readout, as on a flat extraction of the whole channel."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {charge: pool.submit(run, folder, f"hit_{charge:g}fc".replace(".", "p"), [(charge, FIRST_HIT)], 2,
                                    park="0.2" if charge >= 8.0 else None, nodes=nodes, whole=False, switch=False)
                for charge in MODEL_CHARGES_FC}
        results = {charge: job.result() for charge, job in jobs.items()}
    steps = [results[charge]["aout1"] - results[charge]["fol0"] for charge in MODEL_CHARGES_FC]
    full_scale = steps[-1]
    print(f"inl_pct = {measure.best_fit_inl(MODEL_CHARGES_FC, steps, FULL_SCALE_FC):.4f}")
    print(f"gain_mv_fc = {1e3 * (steps[-1] - steps[0]) / (MODEL_CHARGES_FC[-1] - MODEL_CHARGES_FC[0]):.4f}")
    print(f"full_scale_mv = {1e3 * full_scale:.3f}")
    for charge, step in zip(MODEL_CHARGES_FC, steps):
        print(f"# held step at {charge:g} fC: {1e3 * step:.4f} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-charges", action="store_true",
                        help="the model's five charges only, without the switch stress and the history cases")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    (folder / "kit_cells.spice").write_text("".join(measure.kit_cell(library, name) for name in KIT_CELLS))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.model_charges:
        model_charges(folder, [])
        return
    nodes = switch_nets()

    # RUNS
    # Each ngspice run takes one thread. Only the re-arm and reset cases wait for the 16 fC run, whose
    # re-arm time places their second hit.
    late = FIRST_HIT + 1.0e-6
    second = FIRST_HIT + 0.4e-6
    whole_cycles = [FULL_SCALE_FC, CHARGES_FC[0], ABOVE_RANGE_FC]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # Full scale goes first, as the history cases wait for its re-arm. The 1.6 fC hit is read out
        # late as well, as the reference of the pile-up case below.
        sweep = {}
        for charge in whole_cycles + [charge for charge in CHARGES_FC if charge not in whole_cycles]:
            park = "0.2" if charge >= 8.0 else None
            name = f"hit_{charge:g}fc".replace(".", "p")
            timing = {"ack_ns": 1000, "late": late} if charge == CHARGES_FC[0] else {}
            sweep[charge] = pool.submit(run, folder, name, [(charge, FIRST_HIT)], 2, park=park, nodes=nodes,
                                        whole=charge in whole_cycles, **timing)

        # SECOND HIT DURING A HOLD
        # The 16 fC hit comes after readout start and well before ack. The buffer output just before ack
        # is compared with that of a lone 1.6 fC hit read out the same way, so slow settling cancels.
        pileup_run = pool.submit(run, folder, "pileup", [(1.6, FIRST_HIT), (16.0, second)], 2, nodes=nodes,
                                 ack_ns=1000, late=late)

        # HOLDS AFTER A REFRESH
        # The hit comes after the first idle refresh, so the bootstrap capacitor was last charged by a
        # refresh and not by the reset sequence. Each held value is compared with that of the first hold
        # after rst_n. The idle level before the hit is not, because at the slow corners the storage is
        # still settling from the refresh by a few tenths of a mV, which no readout sees.
        refresh_runs = {}
        for charge in (CHARGES_FC[0], FULL_SCALE_FC):
            name = f"refresh_{charge:g}fc".replace(".", "p")
            park = "0.2" if charge >= 8.0 else None
            refresh_runs[charge] = pool.submit(run, folder, name, [(charge, AFTER_REFRESH)], 3, park=park,
                                               nodes=nodes, rearm=3)

        # HIT AT RE-ARM AFTER FULL SCALE, AND RESET DURING A FULL-SCALE HOLD
        full = sweep[FULL_SCALE_FC].result()
        rearm = full["t_rearm"] + 2 * CYCLE
        rearm_run = pool.submit(run, folder, "rearm", [(16.0, FIRST_HIT), (1.6, rearm)], 3, samples=2,
                                lost_ok=True, nodes=nodes)
        pulse = (FIRST_HIT + 0.5e-6, 1.0e-6)
        after = full["t_rearm"] + 1.0e-6
        reset_run = pool.submit(run, folder, "reset", [(16.0, FIRST_HIT), (1.6, after)], 2, pulses=[pulse],
                                samples=2, lost_ok=True, nodes=nodes)

        results = {charge: job.result() for charge, job in sweep.items()}
        cases = {"pileup": pileup_run.result(), "rearm": rearm_run.result(), "reset": reset_run.result()}
        refreshes = {charge: job.result() for charge, job in refresh_runs.items()}

    stress = [(figures["stress"][0], f"hit_{charge:g}fc".replace(".", "p"), figures["stress"][1])
              for charge, figures in results.items()]
    stress += [(figures["stress"][0], name, figures["stress"][1]) for name, figures in cases.items()]
    stress += [(figures["stress"][0], f"refresh_{charge:g}fc".replace(".", "p"), figures["stress"][1])
               for charge, figures in refreshes.items()]

    steps = [results[charge]["aout1"] - results[charge]["fol0"] for charge in CHARGES_FC]
    full_scale = steps[CHARGES_FC.index(FULL_SCALE_FC)]
    inl = measure.best_fit_inl(CHARGES_FC, steps, FULL_SCALE_FC)
    isolated = steps[0]
    pileup = 100 * (cases["pileup"]["aout_late"] - results[CHARGES_FC[0]]["aout_late"]) / full_scale
    rearm_error = held_error(cases["rearm"]["aout2"], results[1.6]["fol0"], isolated, full_scale, "rearm")
    reset_error = held_error(cases["reset"]["aout2"], results[1.6]["fol0"], isolated, full_scale, "reset")
    refreshed = {charge: 100 * (figures["aout1"] - results[charge]["aout1"]) / full_scale
                 for charge, figures in refreshes.items()}

    worst = max(stress)
    top = results[FULL_SCALE_FC]
    print(f"inl_pct = {inl:.4f}")
    print(f"gain_mv_fc = {1e3 * (steps[-1] - steps[0]) / (CHARGES_FC[-1] - CHARGES_FC[0]):.4f}")
    print(f"full_scale_mv = {1e3 * full_scale:.3f}")
    print(f"switch_vmax_v = {worst[0]:.4f}")
    print(f"switch_vgs_v = {min(results[c]['gate_drive'] for c in CHARGES_FC):.4f}")
    print(f"pileup_error_pct = {pileup:.4f}")
    print(f"rearm_error_pct = {rearm_error:.4f}")
    print(f"reset_error_pct = {reset_error:.4f}")
    print(f"refresh_error_small_pct = {refreshed[CHARGES_FC[0]]:.4f}")
    print(f"refresh_error_full_pct = {refreshed[FULL_SCALE_FC]:.4f}")
    print(f"dead_time_small_us = {1e6 * (results[CHARGES_FC[0]]['t_rearm'] - FIRST_HIT):.3f}")
    print(f"dead_time_full_us = {1e6 * (top['t_rearm'] - FIRST_HIT):.3f}")
    print(f"baseline_v = {top['out0']:.4f}")
    print(f"full_scale_v = {top['out_peak']:.4f}")
    print(f"hold_full_scale_v = {top['hold1']:.4f}")
    print(f"gate_max_v = {max(r['gate_max'] for r in results.values()):.4f}")
    print(f"follower_low_v = {results[CHARGES_FC[0]]['fol0']:.4f}")
    print(f"follower_high_v = {top['aout1']:.4f}")
    print(f"follower_headroom_v = {vdd - top['aout1']:.4f}")
    print(f"# worst switch stress {worst[0]:.3f} V in {worst[1]} across {worst[2]} at {vdd} V")
    for charge, step in zip(CHARGES_FC, steps):
        print(f"# held step at {charge:g} fC: {1e3 * step:.4f} mV")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, switch_stress.StressError) as error:
        print(f"inl: {error}", file=sys.stderr)
        sys.exit(1)
