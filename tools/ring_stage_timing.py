import argparse
import sys

import numpy

from ring_xcheck import crossings, read
from waveform_xcheck import XcheckError, number


STAGES = 17

# Stages 0, 8, 9 and 16 drive the turns of the tiled rings, so their Y nets
# carry more wire than the rest; slews and the drafting fits leave them out.
TURNS = (0, 8, 9, 16)

# two laps cancel the rise and fall difference
LAPS = 2

# Leads that spread by less than this on every stage are rounding, and give
# no slope.
LEAD_SPREAD = 1e-15


# names as bench/ring.tcl saves them
def node(stage):
    return "v(y0)" if stage == 0 else f"v(xring.y{stage})"


# crossings of a level, and which of them rise
def edges(time, signal, level):
    below = signal < level
    return crossings(time, signal, level), below[:-1][below[:-1] != below[1:]]


def ps(seconds):
    return seconds * 1e12


# 20 to 80 % time of one edge, or None if the run ends first
def slew(low, high, moment, rising, before, after):
    first, last = (low, high) if rising else (high, low)
    starts = first[0][(first[1] == rising) & (first[0] > before) & (first[0] <= moment)]
    ends = last[0][(last[1] == rising) & (last[0] >= moment) & (last[0] < after)]
    if not starts.size:
        return None, "start"
    if not ends.size:
        return None, "end"
    return ends[0] - starts[-1], ""


def label(stage, moment, rising):
    return f"stage {stage}, Y {'rising' if rising else 'falling'} at {ps(moment):.1f} ps"


# The one edge of a neighbour since the stage's previous edge. A stage that
# keeps to the ring's order sees exactly one F and one R edge between its own.
def cause(moments, pin, stage, moment, rising, before):
    inside = numpy.nonzero((moments > before) & (moments < moment))[0]
    if inside.size != 1:
        raise XcheckError(f"{label(stage, moment, rising)}: {inside.size} {pin} edges since its previous edge")
    return int(inside[0]), moments[inside[0]]


def stage_edges(table, vdd, after):
    time = table[:, 0]
    halves = [edges(time, table[:, 1 + stage], vdd / 2) for stage in range(STAGES)]
    found = {}
    cut = 0
    for stage in range(STAGES):
        signal = table[:, 1 + stage]
        low = edges(time, signal, 0.2 * vdd)
        high = edges(time, signal, 0.8 * vdd)
        driver = (stage - 1) % STAGES
        moments, senses = halves[stage]
        for index, (moment, rising) in enumerate(zip(moments, senses)):
            if moment < after:
                continue
            if index == 0:
                raise XcheckError(f"{label(stage, moment, rising)} is its first edge")
            before = moments[index - 1]
            last = index == len(moments) - 1
            length, missing = slew(low, high, moment, rising, before, numpy.inf if last else moments[index + 1])
            if length is None:
                # Only the run's end may cut an edge short.
                if last and missing == "end":
                    cut += 1
                    continue
                raise XcheckError(f"{label(stage, moment, rising)} has no 20 to 80 % {missing}")

            f, f_moment = cause(halves[driver][0], "F", stage, moment, rising, before)
            _, r_moment = cause(halves[(stage + 1) % STAGES][0], "R", stage, moment, rising, before)
            found[(stage, index)] = {
                "stage": stage,
                "rising": bool(rising),
                "moment": moment,
                "slew": length,
                "delay": moment - f_moment,
                "lead": f_moment - r_moment,
                "f": (driver, f),
            }
    if not found:
        raise XcheckError(f"no Y edge after {ps(after):.1f} ps")
    return found, cut


# half of every two-lap chain of F edges inside the window
def lap(found):
    laps = []
    for key, edge in found.items():
        start = key
        for _ in range(LAPS * STAGES):
            start = found[start]["f"]
            if start not in found:
                break
        else:
            laps.append((edge["moment"] - found[start]["moment"]) / LAPS)
    if not laps:
        raise XcheckError(f"no {LAPS} laps of a token lie inside the window")
    return numpy.mean(laps)


# One slope over the stages, each with its own intercept, so that a stage's
# load sets no slope; and its standard error.
def slope(chosen, what):
    stages = sorted({edge["stage"] for edge in chosen})
    centred = []
    for stage in stages:
        leads = numpy.array([edge["lead"] for edge in chosen if edge["stage"] == stage])
        delays = numpy.array([edge["delay"] for edge in chosen if edge["stage"] == stage])
        centred.append((leads - leads.mean(), delays - delays.mean()))
    if max(numpy.ptp(lead) for lead, _ in centred) < LEAD_SPREAD:
        raise XcheckError(f"the leads of {what} do not vary, so they give no slope")
    leads = numpy.concatenate([lead for lead, _ in centred])
    delays = numpy.concatenate([delay for _, delay in centred])
    square = numpy.sum(leads ** 2)
    freedom = len(leads) - len(stages) - 1
    if freedom < 1:
        raise XcheckError(f"{len(leads)} {what} on {len(stages)} stages are too few for a slope")
    gain = numpy.sum(leads * delays) / square
    residual = numpy.sum((delays - gain * leads) ** 2) / freedom
    return gain, numpy.sqrt(residual / square)


def pick(found, rising, turns, what):
    chosen = [edge for edge in found.values() if edge["rising"] == rising and (turns or edge["stage"] not in TURNS)]
    if not chosen:
        raise XcheckError(f"no {what}")
    return chosen


def figures(table, vdd, after):
    found, cut = stage_edges(table, vdd, after)
    results = {"edges": len(found), "cut": cut}

    # lap table
    rises = pick(found, True, False, "Y rising edge off the turns")
    falls = pick(found, False, False, "Y falling edge off the turns")
    results["rise_slew_ps"] = ps(numpy.mean([edge["slew"] for edge in rises]))
    results["fall_slew_ps"] = ps(numpy.mean([edge["slew"] for edge in falls]))
    results["fall_delay_ps"] = ps(numpy.mean([edge["delay"] for edge in pick(found, False, True, "Y falling edge")]))
    results["rise_delay_ps"] = ps(numpy.mean([edge["delay"] for edge in pick(found, True, True, "Y rising edge")]))
    leads = numpy.array([edge["lead"] for edge in found.values()])
    results["lead_mean_ps"] = ps(leads.mean())
    results["lead_least_ps"] = ps(leads.min())
    results["lead_greatest_ps"] = ps(leads.max())
    results["lap_ps"] = ps(lap(found))

    # drafting, off the turns
    for sense, word, chosen in (("rise", "rising", rises), ("fall", "falling", falls)):
        gain, error = slope(chosen, f"Y {word} edges off the turns")
        results[f"{sense}_slope_ps_per_100ps"] = 100 * gain
        results[f"{sense}_slope_error_ps_per_100ps"] = 100 * error
    inner = numpy.array([edge["lead"] for edge in rises + falls])
    results["off_turns_lead_least_ps"] = ps(inner.min())
    results["off_turns_lead_greatest_ps"] = ps(inner.max())
    return results


def main():
    parser = argparse.ArgumentParser(description="Stage delays, leads, slews and lap of a ring bench's raw file")
    parser.add_argument("raw")
    parser.add_argument("--vdd", required=True, help="supply, V")
    parser.add_argument("--after", default="5e-9", help="edges before this time are left out, s")
    arguments = parser.parse_args()

    try:
        vdd = number(arguments.vdd, "--vdd")
        after = number(arguments.after, "--after")
        if vdd <= 0:
            raise XcheckError(f"supply {vdd:g} V is not positive")
        table = read(arguments.raw, ["time"] + [node(stage) for stage in range(STAGES)])
        results = figures(table, vdd, after)
    except XcheckError as error:
        print(f"ring_stage_timing: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
