"""Threshold and step of the Akips front end after a settled train of full-scale hits, at one corner."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path.cwd()
ELECTRON = 1.602176634e-19
CHARGE = 16e-15
BIAS_RESISTOR = 1e9
FIRST = 20e-6
COUNT = 60
SETTLED_E = 30.0

# TRAIN RATE
# One full-scale hit every PERIOD, the dead time that a 16 fC hit leaves at tt (discriminator high,
# the quiet wait and the recovery reset), rounded up.
PERIOD = 17e-6

DECK = """* {name}
.include {header}
.include {netlist}
.include {folder}/kit_cells.spice
.include {root}/benches/sensor.sp

vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
{reset}
xbrst rst_src 0 0 high high rst_n sky130_fd_sc_hd__buf_2

xsensor in 0 akips_sensor
iq in 0 pulse(0 {current:.6e} {first:.6e} 100p 100p 900p {period:.6e})

* FRONT END
xbias vdd 0 ib_pre ib_fb ib_disc ib_dac ib_pd ib_buf akips_bias
vpark park vdd -0.7
vpd park ib_pd 0
vbuf park ib_buf 0
xpre vdd 0 in inode inode out ib_pre ib_fb akips_preamp
cw_inode inode 0 18.3f
cw_out out 0 66.9f
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdisc vdd 0 out rst_n hit_core ib_disc trim_p trim_n akips_disc
xdac vdd 0 high 0 0 0 0 0 ib_dac trim_p trim_n akips_thdac
xbhit hit_core 0 0 high high hit sky130_fd_sc_hd__buf_2
{initial}

.control
set num_threads=1
save v(out) v(in) v(xdisc.ref) v(hit)
{analysis}
.endc
.end
"""


RESET = "vrst rst_src 0 pwl(0 0 50n 0 50.1n {vdd})"
NO_RESET = "vrst rst_src 0 {vdd}"


def write_and_run(folder, name, initial, analysis, names, reset=RESET):
    text = DECK.format(name=name, reset=reset, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       folder=folder, root=ROOT, current=CHARGE / 1e-9, first=FIRST, period=PERIOD,
                       initial=initial, analysis=analysis)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return measure.read_figures(log, names)


def train_measures(last_hit):
    """Levels in the last period of a train, before its last hit, and over the ten periods before it."""
    before = last_hit - 100e-9
    earlier = before - 10 * PERIOD
    return "\n".join([
        f"meas tran out_first find v(out) at={FIRST - 100e-9:.6e}",
        f"meas tran peak_first max v(out) from={FIRST:.6e} to={FIRST + 100e-9:.6e}",
        f"meas tran out_end find v(out) at={before:.6e}",
        f"meas tran in_end find v(in) at={before:.6e}",
        f"meas tran ref_end find v(xdisc.ref) at={before:.6e}",
        f"meas tran ref_earlier find v(xdisc.ref) at={earlier:.6e}",
        f"meas tran peak_last max v(out) from={last_hit:.6e} to={last_hit + 100e-9:.6e}",
        f"meas tran t_last when v(hit)=0.9 rise=LAST",
        # Mean of the output over the last ten periods while the discriminator is low, which is what
        # the reference filter sees, so the level that it settles to.
        "let low = v(hit) lt 0.9",
        "let seen = v(out)*low",
        f"meas tran seen_sum integ seen from={earlier:.6e} to={before:.6e}",
        f"meas tran low_sum integ low from={earlier:.6e} to={before:.6e}",
        "let filter_input = seen_sum/low_sum",
        "echo \"filter_input = $&filter_input\"",
    ])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    (folder / "kit_cells.spice").write_text(measure.kit_cell(library, "sky130_fd_sc_hd__buf_2"))

    # OPERATING POINT
    idle = write_and_run(folder, "idle", "", "op\nlet v_in = v(in)\nlet v_out = v(out)\nlet v_ref = v(xdisc.ref)\n"
                         "echo \"v_in = $&v_in\"\necho \"v_out = $&v_out\"\necho \"v_ref = $&v_ref\"",
                         ["v_in", "v_out", "v_ref"])

    # SETTLING RUNS
    # The electrode restores through the sensor's 1 GOhm in about 5 ms and the reference in a few ms,
    # which would take thousands of hits. The electrode starts where the train's mean current leaves
    # it, and the second run starts the reference at the level the first run's filter input showed.
    last_hit = FIRST + (COUNT - 1) * PERIOD
    stop = last_hit + 2e-6
    names = ["out_first", "peak_first", "out_end", "in_end", "ref_end", "ref_earlier", "peak_last", "t_last",
             "filter_input"]
    electrode = idle["v_in"] - CHARGE / PERIOD * BIAS_RESISTOR
    analysis = f"tran 20n {stop:.6e} 0 100n\n" + train_measures(last_hit)
    first = write_and_run(folder, "train_first", f".ic v(in)={electrode:.6f}", analysis, names)
    reference = first["filter_input"] + (idle["v_ref"] - idle["v_out"])
    # rst_n would copy the output onto the reference during the operating point, so it stays high and
    # the discriminator starts low through its third stage instead.
    second = write_and_run(folder, "train_settled",
                           f".ic v(in)={first['in_end']:.6f} v(xdisc.ref)={reference:.6f} v(xdisc.n3)=0",
                           analysis, names, reset=NO_RESET)

    # FIGURES
    gain = (second["peak_first"] - second["out_first"]) / (CHARGE / ELECTRON)
    idle_gap = idle["v_ref"] - idle["v_out"]
    shift = ((second["ref_end"] - second["out_end"]) - idle_gap) / gain
    drift = (second["ref_end"] - second["ref_earlier"]) / gain
    step = 100 * ((second["peak_last"] - second["out_end"]) / (second["peak_first"] - second["out_first"]) - 1)
    print(f"threshold_shift_e = {shift:.1f}")
    print(f"reference_drift_e = {drift:.1f}")
    print(f"baseline_shift_mv = {1e3 * (second['out_end'] - idle['v_out']):.3f}")
    print(f"step_change_pct = {step:.4f}")
    print(f"last_hit_fires = {int(second['t_last'] > last_hit)}")
    print(f"rate_khz = {1e-3 / PERIOD:.1f}")
    if abs(drift) > SETTLED_E:
        print(f"# the reference still moved {drift:.0f} e- over the last ten periods")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"hit_rate: {error}", file=sys.stderr)
        sys.exit(1)
