"""Overshoot of the output common mode after a common-mode current step, and the phase margin it implies."""

import numpy as np

from .waveform import MeasureError, at, column, crossings, from_run, mean_over

SETTLED = 10e-9


def overshoot(time, common, step, clock):
    """Overshoot in percent of the common mode's response to the step, taken against the same stretch one clock
    period earlier, and the response's largest excursion in V.

    The CMFB integrates, so a current step into the outputs gives a pulse that returns to the old level. The
    overshoot is then the largest swing past the old level after the peak, over the peak, which for a damped
    second-order response is the same function of the damping as a step's overshoot. A response that stays on
    one side must have settled over the last 10 ns, and its overshoot is taken over its final value."""
    rising = crossings(time, step, 0.5 * step.max(), "rise")
    if step.max() <= 0 or rising.size != 1:
        raise MeasureError(f"the step waveform has {rising.size} rising edges, not one")
    start = rising[0]
    edges = crossings(time, clock, 0.5 * clock.max(), "rise")
    if edges.size < 2:
        raise MeasureError("the clock has fewer than two rising edges, so the period is unknown")
    period = float(np.median(np.diff(edges)))
    stop = time[-1]
    if start - period - SETTLED < time[0] or stop - start < 3 * SETTLED:
        raise MeasureError("the run does not hold a full period before the step and a settled stretch after it")

    after = (time >= start) & (time <= stop)
    moment = time[after]
    response = common[after] - at(time, common, moment - period)
    largest = int(np.argmax(np.abs(response)))
    sign = np.sign(response[largest])
    peak = abs(response[largest])
    before = mean_over(time, common, start - SETTLED, start) - mean_over(time, common, start - SETTLED - period,
                                                                        start - period)
    if peak < 1e-4 or abs(before) > 0.02 * peak:
        raise MeasureError(f"the common mode moved {peak * 1e3:.3g} mV after the step and {before * 1e3:.3g} mV "
                           "before it, against the period before")

    tail = sign * response[largest:]
    if tail.min() < 0:
        lowest = largest + int(np.argmin(tail))
        if moment[lowest] > stop - SETTLED / 2:
            raise MeasureError("the common mode was still swinging past its old level at the end of the run")
        return -tail.min() / peak * 100, peak
    final = mean_over(moment, response, stop - SETTLED, stop)
    drift = abs(response[-1] - float(at(moment, response, stop - SETTLED)[0]))
    if drift > 0.02 * peak:
        raise MeasureError(f"the common mode had not settled by the end of the run: it moved {drift * 1e3:.3g} mV "
                           f"in the last {SETTLED * 1e9:.3g} ns after a {peak * 1e3:.3g} mV peak")
    return max(peak / abs(final) - 1, 0.0) * 100, peak


def margin(overshoot_pct):
    """Phase margin in degrees of the second-order loop whose closed-loop step response has this overshoot. No
    overshoot gives the critically damped loop's 76.3 degrees, a lower bound."""
    if not 0 <= overshoot_pct < 100:
        raise MeasureError(f"an overshoot of {overshoot_pct:.3g} % has no second-order equivalent")
    if overshoot_pct == 0:
        damping = 1.0
    else:
        log = np.log(overshoot_pct / 100)
        damping = min(-log / np.sqrt(np.pi ** 2 + log ** 2), 1.0)
    return float(np.degrees(np.arctan(2 * damping / np.sqrt(np.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2))))



def figures(vdd=None):
    wave = from_run("cm_step.txt")
    time = column(wave, "time")
    common = (column(wave, "v(outp)") + column(wave, "v(outn)")) / 2
    percent, excursion = overshoot(time, common, column(wave, "v(step)"), column(wave, "v(clk)"))
    return {"cm_step_overshoot_pct": percent, "cm_step_margin_deg": margin(percent), "cm_step_peak_mv": excursion * 1e3}
