"""Threshold trim of the discriminator, one mismatch sample at one corner, in one ngspice session."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import kit_cell  # noqa: E402

ELECTRON = 1.602e-19
TARGET_E = 3000.0
CENTER_CODE = 32
TOP_CODE = 63
LSB_STEP = 16
MAX_TRANSIENTS = 24
FULL_SCALE_C = 16e-15
QUIET_S = 6.3e-6
FULL_SCALE_STOP_S = 80e-6

# A step limit of 2 ns puts the threshold between the same two charges, 15 e- apart, as 1 ns, in half
# the time.
SEARCH_STEP_S = 2e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

DECK = """Trim search of the discriminator threshold
.include "@HEADER@"
.include "@NETLIST@"
.include "kit_cells.spice"
.include "@ROOT@/benches/sensor.sp"
.include "nodeset.sp"

* SUPPLY, RESET AND BIAS
* rst_n is low through the operating point, because the reference floats while hit is high.
vd vdd 0 {vdd}
vrst rst_in 0 pwl(0 0 2n 0 2.1n {vdd})
xbrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbias vdd 0 ib_pre ib_fb ib_disc ib_dac ib_pd ib_buf akips_bias
vpark park vdd -0.7
vpd park ib_pd 0
vbuf park ib_buf 0

* SENSOR AND PREAMPLIFIER
xsensor in 0 akips_sensor
xhit in 0 akips_hit q=0 t=20n
xpre vdd 0 in inode inode out ib_pre ib_fb akips_preamp
cw_inode inode 0 18.3f
cw_out out 0 66.9f
cpd out 0 100f

* THRESHOLD CODE
* Code 32 for the first operating point; the search alters the bits and the hit's charge.
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* DISCRIMINATOR
xdisc vdd 0 out rst_n hit_core ib_disc trim_p trim_n akips_disc
xdac vdd 0 b5 b4 b3 b2 b1 b0 ib_dac trim_p trim_n akips_thdac
xbhit hit_core 0 0 vdd vdd hit sky130_fd_sc_hd__buf_2
.end
"""


# The hit of akips_hit in benches/sensor.sp, a 1 ns current pulse with 100 ps edges, at 20 ns
HIT_PULSE = "alter @i.xhit.iq[pulse] = [ 0 {amplitude:.6e} 20n 100p 100p 900p 1 ]"


class SimulationError(RuntimeError):
    pass


# PARSING

def measured(text, name):
    """The value of one meas result in a block of ngspice output; a failed, missing or garbled one raises."""
    found = None
    for line in text.splitlines():
        if re.match(rf"\s*\.?meas\w*\s+\w+\s+{name}\b.*failed", line, re.I):
            raise SimulationError(f"the measure {name} failed")
        match = re.match(rf"\s*{name}\s*=\s*(\S+)", line, re.I)
        if match:
            found = match.group(1)
    if found is None:
        raise SimulationError(f"ngspice printed no value for {name}")
    if not re.fullmatch(NUMBER, found):
        raise SimulationError(f"ngspice printed {name} = {found}, which is not a number")
    return float(found)


def check_output(text):
    """Raise on any line that voids a run."""
    for line in text.splitlines():
        if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix", line, re.I):
            raise SimulationError(line.strip())


# SEARCH

def bisect(fires, low, high, steps):
    """Bracket of the smallest charge (in electrons) that fires, after a number of halvings of [low, high].

    fires(electrons) must be monotonic: False below the threshold and True above it."""
    if not high > low or steps < 1:
        raise ValueError("a bisection needs a nonempty bracket and at least one step")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if fires(middle):
            high = middle
        else:
            low = middle
    return low, high


def inside(bracket, window):
    """The bracket's middle, once it is clear that the threshold lies inside the window searched."""
    low, high = bracket
    if low == window[0] or high == window[1]:
        raise SimulationError(f"the threshold lies outside the window of {window[0]:.0f} to {window[1]:.0f} e-")
    return 0.5 * (low + high)


def lsb_between(code_a, threshold_a, code_b, threshold_b):
    """Electrons per code from two thresholds; the threshold must rise with the code."""
    if code_a == code_b:
        raise ValueError("the LSB needs two different codes")
    lsb = (threshold_b - threshold_a) / (code_b - code_a)
    if not lsb > 0:
        raise ValueError(f"the threshold does not rise with the code ({lsb:.1f} e- a code)")
    return lsb


def second_code(threshold_center):
    """The code at which the LSB is measured, on the side of the target, so that the trimmed code lies between."""
    return CENTER_CODE + LSB_STEP if threshold_center < TARGET_E else CENTER_CODE - LSB_STEP


def code_for(code_known, threshold_known, lsb, target=TARGET_E):
    """Nearest code to the target, clipped to the DAC's range."""
    code = code_known + round((target - threshold_known) / lsb)
    return max(0, min(TOP_CODE, code))


def after_full_scale(threshold_e, shift_v, gain_v_per_e):
    """Threshold of a later hit, where the preamplifier output sits shift_v above the reference."""
    if not gain_v_per_e > 0:
        raise ValueError("the preamplifier gain must be positive")
    return threshold_e - shift_v / gain_v_per_e


def electrons(level_v, gain_v_per_e):
    """A level at the preamplifier output in electrons at its input."""
    if not gain_v_per_e > 0:
        raise ValueError("the preamplifier gain must be positive")
    return level_v / gain_v_per_e


def dead_time(rise_s, fall_s):
    """Time hit stays high; a fall before the rise means the edges were misread."""
    if not fall_s > rise_s:
        raise ValueError(f"hit fell at {fall_s:.3e} s, before it rose at {rise_s:.3e} s")
    return fall_s - rise_s


# NGSPICE SESSION

def nodesets(printed):
    """.nodeset lines from ngspice's print of an operating point, for every node voltage in it."""
    lines = []
    for line in printed.splitlines():
        match = re.match(rf"^\s*([A-Za-z0-9_.\[\]]+)\s*=\s*({NUMBER})\s*$", line)
        if match and "#" not in match.group(1) and not match.group(1).startswith("@"):
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise SimulationError("the operating point printed no node voltage")
    return "\n".join(lines) + "\n"


def code_levels(code, vdd):
    """The bit sources' levels for a code, most significant bit first."""
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} is outside the DAC")
    return [vdd * ((code >> bit) & 1) for bit in range(5, -1, -1)]


class Session:
    """One ngspice process fed with commands, so that the mismatch sample holds for the whole search.

    The search alters the hit and the code bits rather than re-reading the deck, and starts every
    operating point from the first one's node voltages (nodeset.sp), which saves ngspice's gmin
    stepping on each transient."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=deck.parent)
        self.count = 0
        self.transients = 0
        self.send(["set num_threads=1"])

    def send(self, commands):
        self.count += 1
        marker = f"trim_block_{self.count}_done"
        for command in [*commands, f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                text = "".join(lines)
                check_output(text)
                return text
            lines.append(line)
        raise SimulationError("ngspice stopped in the middle of a search")

    def transient(self, charge, code, vdd, stop, step, measures, until_rearm=None, until_fired=None):
        """One transient. With until_fired (a level of hit) it stops as hit passes it; with until_rearm
        (the hit's middle level) it ends a quiet wait after hit falls."""
        self.transients += 1
        start = time.monotonic()
        run = ["delete all", f"tran {step:g} {stop:g}"]
        if until_fired is not None:
            run = ["delete all", f"stop when v(hit) > {until_fired:g}", f"tran {step:g} {stop:g}"]
        if until_rearm is not None:
            run = [*run[:-1], f"stop when v(hit) > {until_rearm:g}", run[-1],
                   "delete all", f"stop when v(hit) < {until_rearm:g}", "resume",
                   f"meas tran fall_seen when v(hit)={until_rearm:g} fall=1",
                   f"let until = fall_seen + {QUIET_S + 100e-9:g}", "delete all", "stop when time > $&until", "resume"]
        bits = [f"alter vb{bit} dc = {level:g}" for bit, level in zip(range(5, -1, -1), code_levels(code, vdd))]
        commands = [HIT_PULSE.format(amplitude=charge / 1e-9), *bits, "save v(hit) v(out) v(xdisc.ref)", *run,
                    *measures]
        text = self.send(commands)
        if not self.finished(text, until_fired, until_rearm):
            # A transient that follows one stopped at its breakpoint now and then fails its first step
            # ("too many iterations without convergence"). It is run once more on the deck read afresh,
            # which keeps the mismatch sample.
            self.log.write(f"* transient {self.transients} did not converge; run again after reset\n")
            text = self.send(["reset", *commands])
            if not self.finished(text, until_fired, until_rearm):
                raise SimulationError("a transient produced no data")
        self.log.write(f"* transient {self.transients} took {time.monotonic() - start:.1f} s\n")
        return text

    @staticmethod
    def finished(text, until_fired, until_rearm):
        stops = text.count("condition met")
        return "No. of Data Rows" in text or (until_fired is not None and stops == 1) or \
            (until_rearm is not None and stops >= 3)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        finally:
            self.log.close()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "trim.sp"
    text = DECK.replace("@HEADER@", os.environ["SIGNOFF_HEADER"]).replace("@NETLIST@", os.environ["SIGNOFF_NETLIST"])
    deck.write_text(text.replace("@ROOT@", str(Path.cwd())))
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    (folder / "kit_cells.spice").write_text(kit_cell(library.read_text(), "sky130_fd_sc_hd__buf_2"))

    # FIRST OPERATING POINT
    # A run of its own, at code 32 with no hit, whose node voltages start every later one.
    (folder / "nodeset.sp").write_text("")
    first = Session(deck, folder / "operating_point.log")
    try:
        printed = first.send(["op", "print all"])
    finally:
        first.close()
    (folder / "nodeset.sp").write_text(nodesets(printed))

    session = Session(deck, folder / "trim.log")
    try:
        def fires_at(code):
            def fires(electrons):
                if session.transients >= MAX_TRANSIENTS:
                    raise SimulationError(f"the search needs more than {MAX_TRANSIENTS} transients")
                out = session.transient(electrons * ELECTRON, code, vdd, 150e-9, SEARCH_STEP_S,
                                        ["meas tran hit_max max v(hit)"], until_fired=0.6 * vdd)
                return measured(out, "hit_max") > 0.5 * vdd
            return fires

        # CODE 32
        window = (0.0, 8000.0)
        center = inside(bisect(fires_at(CENTER_CODE), *window, 8), window)

        # LSB
        other = second_code(center)
        guess = center + (other - CENTER_CODE) * 140.0
        window = (guess - 1500.0, guess + 1500.0)
        lsb = lsb_between(CENTER_CODE, center, other, inside(bisect(fires_at(other), *window, 6), window))

        # CHOSEN CODE
        code = code_for(CENTER_CODE, center, lsb)
        guess = center + (code - CENTER_CODE) * lsb
        window = (guess - 500.0, guess + 500.0)
        threshold = inside(bisect(fires_at(code), *window, 5), window)

        # ONE CORRECTION
        # A code step that the LSB did not predict (DNL at a major carry) moves the threshold by more
        # than half an LSB, so the search moves one more time and confirms again.
        better = code_for(code, threshold, lsb)
        if better != code:
            code, guess = better, threshold + (better - code) * lsb
            window = (guess - 500.0, guess + 500.0)
            threshold = inside(bisect(fires_at(code), *window, 5), window)

        # AFTER A FULL-SCALE HIT
        # The output is compared with the reference where the channel re-arms, the controller's quiet
        # wait after the discriminator falls on the tail of a 16 fC hit, and the change of their
        # difference is referred to the input with this hit's own gain. The release margin is the output
        # above the reference as hit falls. The run stops 0.1 us after the re-arm point, and is allowed
        # up to 80 us, because the tail of a slow sample stays above the release point for up to 35 us.
        middle = 0.5 * vdd
        out = session.transient(FULL_SCALE_C, code, vdd, FULL_SCALE_STOP_S, 20e-9, until_rearm=middle, measures=[
            "meas tran out_before find v(out) at=15n",
            "meas tran ref_before find v(xdisc.ref) at=15n",
            "meas tran out_peak max v(out) from=15n to=200n",
            f"meas tran hit_rise when v(hit)={middle:g} rise=1",
            f"meas tran hit_fall when v(hit)={middle:g} fall=1",
            "let margin = v(out) - v(xdisc.ref)",
            f"meas tran release find margin when v(hit)={middle:g} fall=1",
            f"let rearm = hit_fall + {QUIET_S:g}",
            "meas tran out_after find v(out) at=$&rearm",
            "meas tran ref_after find v(xdisc.ref) at=$&rearm"])
        names = ("out_before", "ref_before", "out_after", "ref_after", "out_peak", "hit_rise", "hit_fall",
                 "release")
        values = {name: measured(out, name) for name in names}
        gain = (values["out_peak"] - values["out_before"]) / (FULL_SCALE_C / ELECTRON)
        shift = (values["out_after"] - values["ref_after"]) - (values["out_before"] - values["ref_before"])
        after = after_full_scale(threshold, shift, gain)
        ref_error = electrons(values["ref_after"] - values["ref_before"], gain)
        dead = dead_time(values["hit_rise"], values["hit_fall"])
    finally:
        session.close()

    print(f"threshold_e = {threshold:.1f}")
    print(f"code = {code}")
    print(f"lsb_e = {lsb:.2f}")
    print(f"threshold_after_fs_e = {after:.1f}")
    print(f"release_mv = {1e3 * values['release']:.3f}")
    print(f"hysteresis_mv = {1e3 * (threshold * gain - values['release']):.3f}")
    print(f"dead_time_us = {1e6 * dead:.3f}")
    print(f"ref_error_e = {ref_error:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
