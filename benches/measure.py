"""Figures that the Akips benches compute from ngspice's results, and the pieces their decks share."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_figures(text, names):
    """Values printed as 'name = number' by ngspice, for every name asked; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"ngspice printed no value for {name}")
        text_value = found[name]
        if not re.fullmatch(NUMBER, text_value):
            raise ValueError(f"ngspice printed {name} = {text_value}, which is not a number")
        value = float(text_value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        values[name] = value
    return values


def best_fit_inl(charges, steps, full_scale_charge):
    """Largest distance of the held steps from their least-squares line, in % of the step at full scale."""
    if len(charges) != len(steps) or len(charges) < 3:
        raise ValueError("INL needs at least three charges, each with one step")
    if full_scale_charge not in charges:
        raise ValueError("the full-scale charge is not among the charges")
    count = len(charges)
    mean_charge = sum(charges) / count
    mean_step = sum(steps) / count
    spread = sum((charge - mean_charge) ** 2 for charge in charges)
    if spread == 0:
        raise ValueError("the charges are all equal")
    slope = sum((charge - mean_charge) * (step - mean_step) for charge, step in zip(charges, steps)) / spread
    offset = mean_step - slope * mean_charge
    full_scale = steps[charges.index(full_scale_charge)]
    if full_scale <= 0:
        raise ValueError("the held step at full scale is not positive")
    worst = max(abs(step - (offset + slope * charge)) for charge, step in zip(charges, steps))
    return 100.0 * worst / full_scale



def kit_cell(library, name):
    """One subcircuit of a kit library's SPICE text; a missing one raises."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", library)
    if not match:
        raise ValueError(f"the kit library has no subcircuit {name}")
    return match.group(0) + "\n"
