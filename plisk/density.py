"""Current density picker."""

from dataclasses import dataclass
from pathlib import Path

from . import kit
from .sweep import CANDIDATES, CLOCK_DRAIN_SOURCE, GRID, LENGTH, SWING_FRACTION, TAIL_DRAIN, TOP, SweepError, parse

# Gain rules at the slow corner
PAIR_GAIN = 1.4
PAIR_STEERING = 0.95
QUAD_HALF_GAIN = 2.0
QUAD_QUARTER_GAIN = 1.3

SWING = SWING_FRACTION * kit.CORNERS["slow"]["vdd"]


class PickError(RuntimeError):
    pass


@dataclass
class Choice:
    position: str
    density: float
    ft_typ: float
    figures: dict


def candidates(position):
    return [GRID[n] for n in CANDIDATES if n <= TOP[position]]


def lookup(sweep, position, density):
    try:
        return sweep.at(position, density)
    except SweepError as error:
        raise PickError(f"{position}: {error}") from None


def select(position, rules, sweeps):
    """Apply the rules in order, then keep the density with the highest fT at typ."""
    passed = candidates(position)
    figures = {density: {} for density in passed}
    for name, rule in rules:
        kept = []
        for density in passed:
            ok, values = rule(density)
            figures[density].update(values)
            if ok:
                kept.append(density)
        if not kept:
            raise PickError(f"{position}: no density in the sweep passes {name}")
        passed = kept

    # Pick the fastest survivor
    best = max(passed, key=lambda density: lookup(sweeps["typ"], position, density).ft)
    typ = lookup(sweeps["typ"], position, best)
    slow = lookup(sweeps["slow"], position, best)
    values = {"vgs_slow": slow.vgs, "vgs_typ": typ.vgs, **figures[best], "ft_typ_ghz": typ.ft / 1e9}
    return Choice(position, best, typ.ft, values)


def stack_budget():
    """Return the VGS that the data pair and the quad may take at slow."""
    return kit.CORNERS["slow"]["vdd"] - TAIL_DRAIN["slow"] - CLOCK_DRAIN_SOURCE


def headroom(position, sweeps, budget):
    def rule(density):
        vgs = lookup(sweeps["slow"], position, density).vgs
        return vgs <= budget, {"vgs_budget": budget}
    return f"headroom (VGS at slow <= {budget:.3f} V)", rule


def overdrive(position, sweeps, drain_source):
    # Keep the overdrive inside the drain-source voltage so the device stays saturated
    def rule(density):
        point = lookup(sweeps["slow"], position, density)
        return point.vgs - point.vth <= drain_source, {"vth_slow": point.vth, "vds_slow": drain_source}
    return f"headroom (VGS - VTH at slow <= {drain_source:.3f} V)", rule


def pick_pair(sweeps, swing):
    slow = sweeps["slow"]

    def gain(density):
        gm_id = lookup(slow, "pair", density / 2).gm_id
        gm_rl = gm_id * swing / 2
        return gm_rl >= PAIR_GAIN, {"gm_id": gm_id, "gm_rl": gm_rl}

    def steering(density):
        try:
            share = slow.steer(density)
        except SweepError as error:
            raise PickError(f"pair: {error}") from None
        return share >= PAIR_STEERING, {"steering": share}

    rules = [
        (f"gain (gm R_L >= {PAIR_GAIN} at slow)", gain),
        (f"steering (>= {PAIR_STEERING:.0%} of the tail at slow)", steering),
        headroom("pair", sweeps, stack_budget()),
    ]
    return select("pair", rules, sweeps)


def pick_quad(sweeps, swing):
    slow = sweeps["slow"]

    def half(density):
        gm_id = lookup(slow, "quad", density / 2).gm_id
        gm_rl = gm_id * swing / 2
        return gm_rl >= QUAD_HALF_GAIN, {"gm_id_half": gm_id, "gm_rl_half": gm_rl}

    def quarter(density):
        gm_id = lookup(slow, "quad", density / 4).gm_id
        gm_rl = gm_id * swing / 4
        return gm_rl > QUAD_QUARTER_GAIN, {"gm_id_quarter": gm_id, "gm_rl_quarter": gm_rl}

    rules = [
        (f"gain at half the tail (gm R_L >= {QUAD_HALF_GAIN} at slow)", half),
        (f"gain at a quarter of the tail (gm R_L > {QUAD_QUARTER_GAIN} at slow)", quarter),
        headroom("quad", sweeps, stack_budget()),
    ]
    return select("quad", rules, sweeps)


def pick(sweeps, swing=SWING):
    """Return a Choice for every stack position, or raise PickError naming the rule that failed."""
    for corner in ("typ", "slow"):
        if corner not in sweeps:
            raise PickError(f"no {corner} sweep")

    choices = {"pair": pick_pair(sweeps, swing), "quad": pick_quad(sweeps, swing)}

    # Give the clock pair what the data pair and the quad leave above the tail
    upper = max(choice.figures["vgs_slow"] for choice in choices.values())
    clock_room = kit.CORNERS["slow"]["vdd"] - TAIL_DRAIN["slow"] - upper
    choices["clock"] = select("clock", [overdrive("clock", sweeps, clock_room)], sweeps)
    choices["tail"] = select("tail", [overdrive("tail", sweeps, TAIL_DRAIN["slow"])], sweeps)
    return choices


def load(folder):
    """Parse typ.txt and slow.txt, or results.txt under typ/ and slow/, from a folder."""
    folder = Path(folder)
    sweeps = {}
    for corner in ("typ", "slow"):
        path = folder / f"{corner}.txt"
        if not path.exists():
            path = folder / corner / "results.txt"
        sweeps[corner] = parse(path, corner)
    return sweeps


def write_toml(choices, path, command="python -m plisk.sweep"):
    lines = [
        f"# Written by plisk/sweep.py and plisk/density.py with `{command}`.",
        "# density is the tail current per um of width of one device (mA/um), so W = I_tail / density.",
        "# gm_id and gm_rl are taken at slow with the pair balanced, gm_rl = gm_id * swing / 2 (swing / 4 at a",
        f"# quarter of the tail), swing = {SWING_FRACTION} * VDD. Voltages are in V, vgs includes body effect.",
        "# steering is the on half's share of an ideal tail at 250 mV input, each drain loaded by swing / I_tail.",
        "# Gate lengths (um): " + ", ".join(f"{position} {length:g}" for position, length in LENGTH.items()) + ".",
        "",
    ]
    for position, choice in choices.items():
        lines.append(f"[{position}]")
        lines.append(f"density = {choice.density:.5g}")
        for name, value in choice.figures.items():
            lines.append(f"{name} = {value:.4g}")
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
