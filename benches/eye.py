"""Eye opening of a differential NRZ waveform, folded at the transmitter's unit interval.

Used by the frontend bench (at the CTLE output) and the lane bench (at kea_th's input).
The eye is the definition of the specification's eye rows: at each sampling phase, the
lowest sample of the ones minus the highest sample of the zeros over the folded window;
the height is that opening at the best phase, the width the span of phases around it over
which the ones stay above 0 V and the zeros below 0 V.
"""
import numpy as np


def nrz_delay(t, v, bits, t0, ui=1e-9, first=0, count=None, max_lag_ui=40, step_ui=0.01):
    """Delay of the waveform behind the launched bit pattern, by cross-correlation.

    The launched pattern is the NRZ wave of +-1 (bit k over [t0 + k*ui, t0 + (k+1)*ui)).
    The lag of highest correlation with v is returned in seconds; it puts the centre of a
    received bit near phase 0.5 UI of the folding below."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    n = len(bits) - first if count is None else count
    if n <= 0:
        raise ValueError("empty bit window")
    dt = ui * step_ui
    spu = int(round(1.0 / step_ui))
    sym = np.repeat(2.0 * np.asarray(bits[first:first + n], float) - 1.0, spu)
    ts = t0 + first * ui + np.arange(len(sym)) * dt
    t_end = ts[-1] + max_lag_ui * ui
    if t_end > t[-1]:
        t_end = t[-1]
    nlag = int((t_end - ts[-1]) / dt)
    if nlag < 0:
        raise ValueError("waveform too short for the bit window")
    grid = ts[0] + np.arange(len(sym) + nlag) * dt
    vs = np.interp(grid, t, v)
    vs = vs - vs.mean()
    c = np.correlate(vs, sym, mode="valid")
    best_lag = int(np.argmax(c))
    return best_lag * dt


def eye_opening(t, v, bits, t0, ui=1e-9, first=0, count=None, delay=None, phases=200):
    """Fold v (volts, differential) over bits[first:first+count] and measure the eye.

    t, v: numpy arrays; bits: the transmitted bits (0/1); t0: launch time of bits[0];
    delay: channel and front-end delay in seconds, found by correlation when None.
    Sampling instant of bit k at phase p (0 <= p < 1): t0 + delay + (k + p) * ui.
    Returns dict(height_mv, width_ui, best_phase_ui, delay_s) and, for plots,
    phases_ui, open_mv (opening at every phase), ones_min_mv, zeros_max_mv."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    n = len(bits) - first if count is None else count
    if phases < 100:
        raise ValueError("at least 100 phases a UI")
    if delay is None:
        delay = nrz_delay(t, v, bits, t0, ui, first, n)
    b = np.asarray(bits[first:first + n], int)
    if not (b.any() and (1 - b).any()):
        raise ValueError("the window needs both ones and zeros")
    k = np.arange(first, first + n)
    ph = np.arange(phases) / float(phases)
    t_last = t0 + delay + (k[-1] + ph[-1]) * ui
    if t_last > t[-1] or t0 + delay + k[0] * ui < t[0]:
        raise ValueError("the waveform does not cover the folded window")
    ones_min = np.empty(phases)
    zeros_max = np.empty(phases)
    for i, p in enumerate(ph):
        s = np.interp(t0 + delay + (k + p) * ui, t, v)
        ones_min[i] = s[b == 1].min()
        zeros_max[i] = s[b == 0].max()
    opening = ones_min - zeros_max
    best = int(np.argmax(opening))
    height = opening[best]
    # width: the contiguous run of phases (circular) around the best phase where the
    # ones stay above 0 V and the zeros below 0 V
    ok = (ones_min > 0) & (zeros_max < 0)
    width = 0
    if ok[best]:
        if ok.all():
            width = phases
        else:
            width = 1
            j = best
            while ok[(j + 1) % phases]:
                j += 1
                width += 1
            j = best
            while ok[(j - 1) % phases]:
                j -= 1
                width += 1
    return dict(height_mv=1e3 * height, width_ui=width / float(phases),
                best_phase_ui=float(ph[best]), delay_s=float(delay),
                phases_ui=ph, open_mv=1e3 * opening,
                ones_min_mv=1e3 * ones_min, zeros_max_mv=1e3 * zeros_max)
