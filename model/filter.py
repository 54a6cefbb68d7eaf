# ==============================================================================================
# filter.py              charge equations of the Kazeli filter per phase
# ==============================================================================================
"""Sampled-data model of the Kazeli filter: charge conservation on each virtual ground, side by
side, phase by phase, for the branches that model.netlist reads.

Sample n is taken as P2E falls in period n. Every plate that leaves a virtual ground or VCM
does so as P1E or P2E falls, so each phase ends with one charge balance per virtual ground
and side (unit capacitances, voltages from VCM):

    sum over branches on the ground in phase p of  C (e - b)  +  Cpar e
        = the same plates' charge as the previous phase ended
        - sum over branches arriving in phase p of  C b(previous end)

e is the virtual ground, b the bottom plate: its source while it is switched to it, else VCM.
The OTA closes each integrator: VOUTP + VOUTN = 0 (ideal common-mode loop) and
VOUTP - VOUTN = f(VINP - VINN) from its static curve, ideal (VINP = VINN) or linear.
"""
import bisect
import math

import numpy as np

from . import netlist

# ==============================================================================================
# Timing
# ==============================================================================================

SAMPLE_RATE_HZ   = 10e6
SAMPLE_PERIOD_S  = 1.0 / SAMPLE_RATE_HZ
# nominal instants from CLK rising at the start of period n
P1E_FALL_S       = 49e-9
P2E_FALL_S       = 99e-9
DERIVATIVE_STEP  = 1e-10     # s, central difference of u(t)

ROLES = netlist.ROLES

# ext vector at an instant: input, its derivative, a driven X (biquad alone), one
U, DU, X, ONE = range(4)
N_EXT   = 4
N_NODE  = 12                 # per OTA: e side a, e side b, VOUTP, VOUTN
N_GROUND = 6


def ground_index(i, side):
    return 4 * i + (0 if side == "a" else 1)


def output_index(i, polarity):
    return 4 * i + (2 if polarity == "p" else 3)


class ModelError(Exception):
    """A model run that gives no valid answer."""


# ==============================================================================================
# OTA laws
# ==============================================================================================

class Linear:
    """VOUTP - VOUTN = gain (VINP - VINN)."""
    linear = True

    def __init__(self, gain):
        self.gain = float(gain)

    def __call__(self, v):
        return self.gain * v, self.gain


class Curve:
    """Static differential transfer of one OTA, from a measured table.

    vout_v is VOUTP - VOUTN; vin_v the differential input, in either sign convention (rising,
    VINP - VINN, or falling, the virtual-ground voltage VINN - VINP): the model takes it from
    the curve's direction, since only negative feedback closes the loop. Between the points a
    monotone cubic (Fritsch-Carlson); beyond the ends the output stays at the end value, so the
    table must reach the rails.
    """
    linear = False

    def __init__(self, vout_v, vin_v):
        y = np.asarray(vout_v, dtype=float)
        v = np.asarray(vin_v, dtype=float)
        if y.ndim != 1 or y.shape != v.shape or len(y) < 3:
            raise ValueError("vout_v and vin_v must be equal lists of at least 3 numbers")
        if not (np.all(np.isfinite(y)) and np.all(np.isfinite(v))):
            raise ValueError("the OTA curve holds a number that is not finite")
        order = np.argsort(y)
        y, v = y[order], v[order]
        if np.any(np.diff(y) <= 0):
            raise ValueError("vout_v repeats a value")
        dv = np.diff(v)
        if np.all(dv < 0):
            v = -v
        elif not np.all(dv > 0):
            raise ValueError("vin_v is not monotonic in vout_v")
        self.v = v
        self.y = y
        self.slopes = self._pchip_slopes(v, y)
        self.gain = self(self.null())[1]

    @staticmethod
    def _pchip_slopes(x, y):
        h = np.diff(x)
        delta = np.diff(y) / h
        d = np.zeros_like(y)
        for k in range(1, len(x) - 1):
            if delta[k - 1] * delta[k] > 0:
                w1 = 2 * h[k] + h[k - 1]
                w2 = h[k] + 2 * h[k - 1]
                d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
        d[0] = delta[0]
        d[-1] = delta[-1]
        return d

    def __call__(self, v):
        """(output, slope) at differential input v."""
        if v <= self.v[0]:
            return self.y[0], 0.0
        if v >= self.v[-1]:
            return self.y[-1], 0.0
        k = bisect.bisect_right(self.v, v) - 1
        h = self.v[k + 1] - self.v[k]
        s = (v - self.v[k]) / h
        y0, y1 = self.y[k], self.y[k + 1]
        d0, d1 = self.slopes[k] * h, self.slopes[k + 1] * h
        s2, s3 = s * s, s * s * s
        value = ((2 * s3 - 3 * s2 + 1) * y0 + (s3 - 2 * s2 + s) * d0
                 + (-2 * s3 + 3 * s2) * y1 + (s3 - s2) * d1)
        slope = ((6 * s2 - 6 * s) * y0 + (3 * s2 - 4 * s + 1) * d0
                 + (-6 * s2 + 6 * s) * y1 + (3 * s2 - 2 * s) * d1) / h
        return value, slope

    def null(self):
        """The input at which the output crosses zero (the OTA's offset)."""
        if not self.y[0] < 0 < self.y[-1]:
            raise ValueError("the OTA curve does not cross zero output")
        k = bisect.bisect_right(self.y, 0.0) - 1
        lo, hi = self.v[k], self.v[k + 1]
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            if self(mid)[0] < 0:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def small_signal(self):
        return Linear(self.gain)


# ==============================================================================================
# The filter
# ==============================================================================================

class Filter:
    """The filter on a circuit from model.netlist, with its non-idealities, each ideal by
    default:

        curves            role -> Curve or Linear; None is an ideal OTA
        settle            (role, phase) -> eps, the signed fraction of the output step left
                          as the phase ends
        inject_gain       every switched branch's charge packet scaled by (1 + inject_gain)
        inject_offset_v   an offset charge per switched transfer, C v/2 on side a, -C v/2 on b
        lag_s             T: the biquad's branches read X(n) - T du/dt (design review R12)
        cpar_f            role -> capacitance on each virtual ground, per side
    """

    def __init__(self, circuit, curves=None, settle=None, inject_gain=0.0, inject_offset_v=0.0,
                 lag_s=0.0, cpar_f=None, cu_f=200e-15):
        self.circuit = circuit
        self.curves = {role: (curves or {}).get(role) for role in ROLES}
        self.settle = dict(settle or {})
        for role, phase in self.settle:
            if role not in ROLES or phase not in (1, 2):
                raise ValueError(f"settling given for {role} in phase {phase}")
        self.inject_gain = float(inject_gain)
        self.inject_offset_v = float(inject_offset_v)
        self.lag_s = float(lag_s)
        self.cu_f = float(cu_f)
        self.cpar_units = {role: float((cpar_f or {}).get(role, 0.0)) / self.cu_f
                           for role in ROLES}
        self.output_row = np.zeros(N_NODE)
        bq2 = ROLES.index("bq2")
        self.output_row[output_index(bq2, "p")] = circuit.out_sign
        self.output_row[output_index(bq2, "n")] = -circuit.out_sign
        self._matrices = {(p, alone): self._assemble(p, alone)
                          for p in (1, 2) for alone in (False, True)}
        self._period_maps = {}

    # ------------------------------------------------------------------------------------------
    # Charge balance
    # ------------------------------------------------------------------------------------------

    def _reading(self, branch, alone):
        """The bottom plate's source as (node index or None, {ext index: coefficient})."""
        kind = branch.source[0]
        if kind == "input":
            return None, {U: 0.5 * branch.source[1]}
        role, polarity = branch.source[1], branch.source[2]
        ext = {}
        if role == "sec1" and branch.ota != "sec1" and not alone and self.lag_s:
            ext[DU] = -self.lag_s * (0.5 if polarity == "p" else -0.5)
        return output_index(ROLES.index(role), polarity), ext

    def _assemble(self, phase, alone):
        """M w = N w_prev + Kp e_prev + Kn e_now for the linear rows of one phase."""
        M = np.zeros((N_NODE, N_NODE))
        N = np.zeros((N_NODE, N_NODE))
        Kp = np.zeros((N_NODE, N_EXT))
        Kn = np.zeros((N_NODE, N_EXT))
        previous = 3 - phase

        for b in self.circuit.branches:
            if phase not in b.top_phases or (alone and b.ota == "sec1"):
                continue
            i = ROLES.index(b.ota)
            row = 2 * i + (0 if b.side == "a" else 1)
            g = ground_index(i, b.side)
            c = b.units
            c_signal = c * (1 + self.inject_gain) if b.switched else c
            node, ext = self._reading(b, alone)

            # charge at the end of this phase
            M[row, g] += c
            if phase in b.bottom_phases:
                if node is not None:
                    M[row, node] -= c_signal
                for k, coef in ext.items():
                    Kn[row, k] += c_signal * coef

            # charge brought in: through from the previous phase, or arriving from VCM
            if previous in b.top_phases:
                N[row, g] += c
            elif b.switched:
                side_sign = 0.5 if b.side == "a" else -0.5
                Kn[row, ONE] += c * self.inject_offset_v * side_sign
            if previous in b.bottom_phases:
                if node is not None:
                    N[row, node] -= c_signal
                for k, coef in ext.items():
                    Kp[row, k] -= c_signal * coef

        # parasitic on each virtual ground
        for i, role in enumerate(ROLES):
            for s, side in enumerate("ab"):
                g = ground_index(i, side)
                M[2 * i + s, g] += self.cpar_units[role]
                N[2 * i + s, g] += self.cpar_units[role]

        # common-mode loops
        for i in range(3):
            M[6 + i, output_index(i, "p")] = 1.0
            M[6 + i, output_index(i, "n")] = 1.0

        # biquad alone: X driven, the first section's rows replaced
        if alone:
            M[0:2, :] = 0.0
            N[0:2, :] = 0.0
            Kp[0:2, :] = 0.0
            Kn[0:2, :] = 0.0
            M[0, ground_index(0, "a")] = 1.0
            M[1, ground_index(0, "b")] = 1.0
            M[9, output_index(0, "p")] = 1.0
            M[9, output_index(0, "n")] = -1.0
            Kn[9, X] = 1.0
        return M, N, Kp, Kn

    # ------------------------------------------------------------------------------------------
    # One phase
    # ------------------------------------------------------------------------------------------

    def laws(self, nonlinear=()):
        """Per OTA: its curve if named in nonlinear, else its small-signal gain (or ideal)."""
        out = {}
        for role in ROLES:
            curve = self.curves[role]
            if curve is None:
                out[role] = None
            elif role in nonlinear and not curve.linear:
                out[role] = curve
            else:
                out[role] = curve if curve.linear else curve.small_signal()
        return out

    def phase(self, phase, w_prev, e_prev, e_now, laws, alone=False, charge=None, vnoise=None):
        """Node voltages at the end of a phase, from those at the end of the previous one."""
        M, N, Kp, Kn = self._matrices[(phase, alone)]
        M = M.copy()
        rhs = N @ w_prev + Kp @ e_prev + Kn @ e_now
        if charge is not None:
            rhs = rhs + np.concatenate([charge, np.zeros(N_NODE - N_GROUND)])
        vn = np.zeros(3) if vnoise is None else vnoise

        curved = []
        for i, role in enumerate(ROLES):
            if alone and role == "sec1":
                continue
            r = 9 + i
            ga, gb = ground_index(i, "a"), ground_index(i, "b")
            op, on = output_index(i, "p"), output_index(i, "n")
            law = laws[role]
            if law is None:
                M[r, gb], M[r, ga] = 1.0, -1.0
                rhs[r] = vn[i]
            else:
                gain = law.gain
                M[r, op], M[r, on], M[r, gb], M[r, ga] = 1.0, -1.0, -gain, gain
                rhs[r] = -gain * vn[i]
                if not law.linear:
                    curved.append(i)
        w = np.linalg.solve(M, rhs)
        if curved:
            w = self._newton(M, rhs, w, curved, laws, vn)

        # incomplete settling: eps of the output step is left as the phase ends
        left = [(i, self.settle.get((role, phase), 0.0)) for i, role in enumerate(ROLES)
                if not (alone and role == "sec1")]
        left = [(i, eps) for i, eps in left if eps]
        if left:
            for i, eps in left:
                r = 9 + i
                op, on = output_index(i, "p"), output_index(i, "n")
                settled = w[op] - w[on]
                start = w_prev[op] - w_prev[on]
                M[r, :] = 0.0
                M[r, op], M[r, on] = 1.0, -1.0
                rhs[r] = settled - eps * (settled - start)
            curved = [i for i in curved if i not in dict(left)]
            w = np.linalg.solve(M, rhs)
            if curved:
                w = self._newton(M, rhs, w, curved, laws, vn)
        return w

    def _newton(self, M, rhs, w, curved, laws, vn, limit=60, tol=1e-13):
        for _ in range(limit):
            F = M @ w - rhs
            J = M.copy()
            for i in curved:
                r = 9 + i
                ga, gb = ground_index(i, "a"), ground_index(i, "b")
                op, on = output_index(i, "p"), output_index(i, "n")
                y, slope = laws[ROLES[i]](w[gb] - w[ga] - vn[i])
                F[r] = w[op] - w[on] - y
                J[r, :] = 0.0
                J[r, op], J[r, on], J[r, gb], J[r, ga] = 1.0, -1.0, -slope, slope
            step = np.linalg.solve(J, -F)
            w = w + step
            if np.max(np.abs(step)) < tol:
                return w
        raise ModelError("the OTA curves' Newton iteration did not converge")

    # ------------------------------------------------------------------------------------------
    # Time domain
    # ------------------------------------------------------------------------------------------

    def simulate(self, u, periods, du=None, nonlinear=(), alone=False):
        """Samples for an input u(t) (differential, volts): the macro output y, X and V1.

        u is read at the real instants (P1E and P2E falling); du/dt for the lag by a central
        difference unless given. With alone, u drives X and the first section is left out.
        """
        laws = self.laws(nonlinear)
        if du is None:
            def du(t):
                return (u(t + DERIVATIVE_STEP) - u(t - DERIVATIVE_STEP)) / (2 * DERIVATIVE_STEP)

        def ext(t):
            value = u(t)
            if alone:
                return np.array([0.0, 0.0, value, 1.0])
            return np.array([value, du(t), 0.0, 1.0])

        w = np.zeros(N_NODE)
        e_prev = ext(P2E_FALL_S - SAMPLE_PERIOD_S)
        y = np.empty(periods)
        x = np.empty(periods)
        v1 = np.empty(periods)
        for n in range(periods):
            start = n * SAMPLE_PERIOD_S
            e1 = ext(start + P1E_FALL_S)
            w = self.phase(1, w, e_prev, e1, laws, alone)
            e2 = ext(start + P2E_FALL_S)
            w = self.phase(2, w, e1, e2, laws, alone)
            e_prev = e2
            if not np.all(np.isfinite(w)):
                raise ModelError(f"the state is not finite at sample {n}")
            y[n] = self.output_row @ w
            x[n] = w[output_index(0, "p")] - w[output_index(0, "n")]
            v1[n] = w[output_index(1, "p")] - w[output_index(1, "n")]
        times = np.arange(periods) * SAMPLE_PERIOD_S + P2E_FALL_S
        return {"t": times, "y": y, "x": x, "v1": v1}

    def step(self, samples=200, nonlinear=()):
        """Response to a unit differential step that rises at the start of period 0."""
        return self.simulate(lambda t: 1.0 if t >= 0 else 0.0, samples,
                             du=lambda t: 0.0, nonlinear=nonlinear)["y"]

    def tone(self, vppd, freq=200e3, skip=40, window=50, nonlinear=ROLES):
        """Gain and THD (harmonics 2 to 9) of a sine of vppd volts peak to peak, differential."""
        cycles = window * freq / SAMPLE_RATE_HZ
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise ValueError(f"{window} samples do not hold a whole number of {freq} Hz periods")
        if skip < 40:
            raise ValueError("the window must start at least 40 samples in")
        amplitude = vppd / 2
        omega = 2 * math.pi * freq
        run = self.simulate(lambda t: amplitude * math.sin(omega * t), skip + window,
                            du=lambda t: amplitude * omega * math.cos(omega * t),
                            nonlinear=nonlinear)
        samples = run["y"][skip:]
        spectrum = harmonics(samples, int(round(cycles)))
        return {"gain_db": 20 * math.log10(spectrum["fundamental"] / amplitude),
                "thd_db": spectrum["thd_db"],
                "output_peak": spectrum["fundamental"],
                "samples": samples}

    # ------------------------------------------------------------------------------------------
    # Linear part
    # ------------------------------------------------------------------------------------------

    def phase_map(self, phase, alone=False):
        """The small-signal phase as matrices: w = P w_prev + Ep e_prev + En e_now + Q q + V vn."""
        laws = self.laws()
        zero_w = np.zeros(N_NODE)
        zero_e = np.zeros(N_EXT)

        def run(w_prev=zero_w, e_prev=zero_e, e_now=zero_e, charge=None, vnoise=None):
            return self.phase(phase, w_prev, e_prev, e_now, laws, alone, charge, vnoise)

        eye = np.eye
        P = np.column_stack([run(w_prev=c) for c in eye(N_NODE)])
        Ep = np.column_stack([run(e_prev=c) for c in eye(N_EXT)])
        En = np.column_stack([run(e_now=c) for c in eye(N_EXT)])
        Q = np.column_stack([run(charge=c) for c in eye(N_GROUND)])
        V = np.column_stack([run(vnoise=c) for c in eye(3)])
        return P, Ep, En, Q, V

    def period_map(self, alone=False):
        """w(n) = A w(n-1) + Bp e(t2 - T) + B1 e(t1) + B2 e(t2) + sources, t1, t2 in period n."""
        if alone not in self._period_maps:
            P1, Ep1, En1, Q1, V1 = self.phase_map(1, alone)
            P2, Ep2, En2, Q2, V2 = self.phase_map(2, alone)
            self._period_maps[alone] = {
                "A": P2 @ P1,
                "Bp": P2 @ Ep1, "B1": P2 @ En1 + Ep2, "B2": En2,
                "charge": {1: P2 @ Q1, 2: Q2},
                "vnoise": {1: P2 @ V1, 2: V2},
                "direct": {1: V1, 2: V2},
            }
        return self._period_maps[alone]

    def largest_pole(self, alone=False):
        return float(np.max(np.abs(np.linalg.eigvals(self.period_map(alone)["A"]))))

    def _through(self, freqs, columns, alone):
        """Output phasor per unit phasor of each column, one entry a frequency: (f, columns)."""
        A = self.period_map(alone)["A"]
        z = np.exp(2j * np.pi * np.asarray(freqs, dtype=float) * SAMPLE_PERIOD_S)
        system = np.eye(N_NODE)[None, :, :] - A[None, :, :] / z[:, None, None]
        states = np.linalg.solve(system, columns)
        return np.einsum("i,fij->fj", self.output_row, states)

    def response(self, freqs, alone=False):
        """Output sample over input sample at the same P2E instant, for a continuous sine.

        With alone, the biquad from a driven X. The lag enters as du/dt = j w u.
        """
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        maps = self.period_map(alone)
        omega = 2 * np.pi * freqs

        def phasor(t):
            rotation = np.exp(1j * omega * t)
            e = np.zeros((len(freqs), N_EXT), dtype=complex)
            if alone:
                e[:, X] = rotation
            else:
                e[:, U] = rotation
                e[:, DU] = 1j * omega * rotation
            return e

        drive = (phasor(P2E_FALL_S - SAMPLE_PERIOD_S) @ maps["Bp"].T
                 + phasor(P1E_FALL_S) @ maps["B1"].T
                 + phasor(P2E_FALL_S) @ maps["B2"].T)
        out = self._through(freqs, drive[:, :, None], alone)[:, 0]
        return out / np.exp(1j * omega * P2E_FALL_S)

    def noise_transfer(self, freqs, column):
        """Output per unit of a white source entering once a period through column (12,)."""
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        columns = np.broadcast_to(np.asarray(column, dtype=complex)[None, :, None],
                                  (len(freqs), N_NODE, 1))
        return self._through(freqs, columns, False)[:, 0]

    def figures(self):
        """Small-signal figures as the benches print them."""
        h = self.response([200e3, 1e6, 3e6])
        bq = self.response([5e6], alone=True)
        db = 20 * np.log10(np.abs(h))
        return {"gain_200k_db": float(db[0]),
                "resp_1m_db": float(db[1] - db[0]),
                "rej_3m_db": float(db[2] - db[0]),
                "resp_5m_biquad_db": float(20 * np.log10(np.abs(bq[0])))}


# ==============================================================================================
# Spectrum
# ==============================================================================================

def harmonics(samples, cycles, highest=9):
    """Fundamental and THD of a coherent window, by the benches' rule.

    A(b) = 2 |X(b)| / N (|X(b)| / N at DC and Nyquist); harmonics 2 to 9 folded into 0..N/2,
    those that fold onto DC or the fundamental left out, a bin reached twice counted once.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples)) / count
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    bins = set()
    for h in range(2, highest + 1):
        b = (h * cycles) % count
        b = min(b, count - b)
        if b not in (0, cycles):
            bins.add(b)
    fundamental = spectrum[cycles]
    power = sum(spectrum[b] ** 2 for b in bins)
    thd = 10 * math.log10(power / fundamental ** 2) if power > 0 else -math.inf
    return {"fundamental": float(fundamental), "thd_db": thd}
