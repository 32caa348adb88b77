import math
from dataclasses import dataclass

import numpy as np

CODE_BITS = 5
CODE_MAX = (1 << CODE_BITS) - 1


# SELF-TEST PATH
@dataclass(frozen=True)
class SelftestPath:
    tone_dbm: float         # available from the 50 ohm source at TONE
    code0_loss_db: float    # TONE pad and attenuator at code 0
    step_db: tuple          # loss that each of the five bits adds, bit 0 first
    pad_loss_db: float      # test_pad
    st_loss_db: float       # S_T, node T to the LNA input
    sb_loss_db: float       # S_B, node T to RFOUT
    lna_gain_db: float      # LNA input to RFOUT in its search
    crossing_dbm: float     # level at RFOUT at which the detector meets VTH

    def __post_init__(self):
        if len(self.step_db) != CODE_BITS:
            raise ValueError(f"step_db holds {len(self.step_db)} steps, not {CODE_BITS}")
        values = [self.tone_dbm, self.code0_loss_db, *self.step_db, self.pad_loss_db,
                  self.st_loss_db, self.sb_loss_db, self.lna_gain_db, self.crossing_dbm]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"a self-test path value is not a number: {values}")


def attenuation_db(path, code):
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside 0 to {CODE_MAX}")
    return path.code0_loss_db + sum(step for bit, step in enumerate(path.step_db)
                                    if code >> bit & 1)


def level_dbm(path, code, lna):
    """Tone level at RFOUT with the attenuator at code, through the LNA or the bypass."""
    at_node_t = path.tone_dbm - attenuation_db(path, code) - path.pad_loss_db
    if lna:
        return at_node_t - path.st_loss_db + path.lna_gain_db
    return at_node_t - path.sb_loss_db


def comparator(path, code, lna):
    return level_dbm(path, code, lna) > path.crossing_dbm


def crossing_dbm(threshold_v, square_law_v_per_mw):
    """Square-law detector: its output is square_law_v_per_mw times the power at RFOUT."""
    if threshold_v <= 0 or square_law_v_per_mw <= 0:
        raise ValueError("threshold and square-law gain must be positive")
    return 10 * math.log10(threshold_v / square_law_v_per_mw)


# SEQUENCER SEARCH
# The same trials as the sequencer: the code is cleared, trial k sets bit k above the
# kept bits, and a bit is kept while the detector is still above the threshold.
def search(path, lna):
    kept = 0
    for bit in reversed(range(CODE_BITS)):
        trial = kept | 1 << bit
        if comparator(path, trial, lna):
            kept = trial
    if kept == 0:
        return 0, not comparator(path, 0, lna)
    return kept, kept == CODE_MAX


def result(path, lim_lo, lim_hi):
    lna_code, lna_out = search(path, True)
    bypass_code, bypass_out = search(path, False)
    gain = max(lna_code - bypass_code, 0)
    out_of_range = lna_out or bypass_out
    passed = not out_of_range and lim_lo <= gain <= lim_hi
    return {"lna_code": lna_code, "bypass_code": bypass_code, "gain": gain,
            "range": out_of_range, "pass": passed, "fail": not passed}


def unquantised_gain_db(path):
    """What the two codes estimate: the LNA gain plus the difference of the two switches."""
    return path.lna_gain_db + path.sb_loss_db - path.st_loss_db


def exact_path(path):
    """The same path with binary steps of 1 dB and S_T equal to S_B: what GAIN should read."""
    steps = tuple(float(1 << bit) for bit in range(CODE_BITS))
    return SelftestPath(path.tone_dbm, path.code0_loss_db, steps, path.pad_loss_db,
                        path.sb_loss_db, path.sb_loss_db, path.lna_gain_db, path.crossing_dbm)


def available_dbm(emf_v, r_source=50.0):
    return 10 * math.log10(emf_v ** 2 / (8 * r_source) / 1e-3)


def path_from_voltages(emf_v, atn_by_code, bypass, rfin_lna, tone_dbm, lna_gain_db, crossing_dbm):
    """Self-test path from ac voltages of the IP held in the two searches at code 0.

    atn_by_code maps each code of 0, 1, 2, 4, 8 and 16 to the attenuator's output voltage in the
    bypass search, bypass holds (atn, node_t, rfout) there at code 0 and rfin_lna is RFIN in the
    LNA search at code 0, all for an emf of emf_v behind 50 ohm at TONE. S_T's loss runs from
    node T of the bypass search to RFIN of the LNA search, so it also carries the change of node
    T's load between the two searches, and lna_gain_db is then the LNA's voltage gain from RFIN
    to RFOUT in that search.
    """
    codes = [0] + [1 << bit for bit in range(CODE_BITS)]
    missing = [code for code in codes if code not in atn_by_code]
    if missing:
        raise ValueError(f"no attenuator output at code {missing}")
    if len(bypass) != 3:
        raise ValueError(f"bypass needs atn, node_t and rfout: {bypass}")
    magnitudes = [abs(atn_by_code[code]) for code in codes] + [abs(v) for v in (*bypass, rfin_lna)]
    if not all(math.isfinite(v) and v > 0 for v in magnitudes):
        raise ValueError(f"self-test voltages must be finite and not zero: {atn_by_code}, {bypass}, "
                         f"{rfin_lna}")
    atn, node_t, rfout = (abs(v) for v in bypass)
    rfin = abs(rfin_lna)
    reference = abs(atn_by_code[0])
    steps = tuple(20 * math.log10(reference / abs(atn_by_code[1 << bit])) for bit in range(CODE_BITS))
    return SelftestPath(tone_dbm=tone_dbm, code0_loss_db=20 * math.log10(emf_v / 2 / atn),
                        step_db=steps, pad_loss_db=20 * math.log10(atn / node_t),
                        st_loss_db=20 * math.log10(node_t / rfin),
                        sb_loss_db=20 * math.log10(node_t / rfout),
                        lna_gain_db=lna_gain_db, crossing_dbm=crossing_dbm)


def attenuator_outputs(y_by_code, v_tone, v_atn, emf_v=1.0, r_source=50.0):
    """The attenuator's output at each code between the TONE side and the load that the path
    gives it, both taken from the voltages at code 0 and the two-port y of code 0.

    y_by_code maps a code to the attenuator's 2 by 2 admittance matrix (TONE side first).
    """
    if 0 not in y_by_code:
        raise ValueError("the attenuator's admittance at code 0 is needed")
    y0 = np.asarray(y_by_code[0], dtype=complex)
    if y0.shape != (2, 2) or v_tone == 0 or v_atn == 0:
        raise ValueError(f"code 0 needs a 2 by 2 admittance and voltages not zero: {y0}")
    g_source = 1 / r_source
    y_tone = ((emf_v - v_tone) * g_source - y0[0] @ [v_tone, v_atn]) / v_tone
    y_load = -(y0[1] @ [v_tone, v_atn]) / v_atn
    outputs = {}
    for code, y in y_by_code.items():
        y = np.asarray(y, dtype=complex)
        if y.shape != (2, 2) or not np.all(np.isfinite(y)):
            raise ValueError(f"the attenuator's admittance at code {code} is not 2 by 2 numbers")
        nodal = y + np.diag([g_source + y_tone, y_load])
        outputs[code] = np.linalg.solve(nodal, [emf_v * g_source, 0])[1]
    return outputs


# DETECTOR
# The squarer is driven at its source. A tone of amplitude a there adds a mean drain current
# of a^2/4 times d2Id/dVs2, which the chain behind it turns into the held level S.
@dataclass(frozen=True)
class SquareLaw:
    coupling: float         # squarer source amplitude per RFOUT amplitude, at the tone
    curvature: float        # d2Id/dVs2 of the squarer, A/V^2
    gain_v_per_a: float     # held level per ampere of added drain current

    def __post_init__(self):
        values = (self.coupling, self.curvature, self.gain_v_per_a)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"square law needs positive coupling, curvature and gain: {values}")

    def level_v(self, amplitude_v):
        """Held level for an RFOUT amplitude."""
        return self.gain_v_per_a * self.curvature * (self.coupling * amplitude_v) ** 2 / 4

    def v_per_mw(self):
        """Held level for 1 mW at RFOUT, the level taken as amplitude^2 / (2 x 50 ohm)."""
        return self.level_v(math.sqrt(2 * Z_PORT * 1e-3))


def curvature(currents, step_v):
    """d2I/dV2 from three currents at -step, 0 and +step."""
    low, mid, high = currents
    if step_v <= 0 or not all(math.isfinite(i) for i in currents):
        raise ValueError(f"curvature needs three finite currents and a positive step: {currents}")
    return (high - 2 * mid + low) / step_v ** 2


# RECEIVE PATH
# A small-signal nodal model at one frequency: Y V = I, with the transistors as their
# gm, gmb, gds, Cgs, Cgd, Cgb, Cdb, Csb and gate resistance, and each passive part as the
# admittance matrix that a block simulation of it gave. S21 between 50 ohm ports is
# 2 V(RFOUT) for 1 V of source emf; NF is the output noise of every source over that of
# the 50 ohm source at 290 K.
BOLTZMANN = 1.380649e-23
T_REF = 290.0
Z_PORT = 50.0
GROUND = "0"
GATE_NOISE = True


@dataclass(frozen=True)
class Device:
    """One transistor, all its fingers, at one angular frequency, body at ground.

    The branches of its equivalent circuit: y_gs, y_gd, y_ds between its terminals (y = g + jwC),
    y_gb, y_db, y_sb to the body, and the currents gm (Vg - Vs) and gmb (Vb - Vs) from drain to
    source; gm and gmb are complex, their phase the channel's delay. sid is the drain current
    noise in A^2/Hz. noise, when given, is the correlation matrix of the short-circuit noise
    currents out of d, g and s in A^2/Hz, and stands for sid and the gate branches' noise.
    """
    omega: float
    gm: complex
    gmb: complex
    y_gs: complex
    y_gd: complex
    y_ds: complex
    y_gb: complex = 0
    y_db: complex = 0
    y_sb: complex = 0
    sid: float = 0.0
    noise: object = None

    def __post_init__(self):
        values = [value for name, value in self.__dict__.items() if name != "noise"]
        if not all(np.isfinite(value) for value in values):
            raise ValueError(f"a device value is not a number: {self}")
        if self.noise is not None:
            noise = np.asarray(self.noise, dtype=complex)
            if noise.shape != (3, 3) or not np.all(np.isfinite(noise)) or np.any(noise.diagonal().real < 0):
                raise ValueError(f"a device's noise must be a 3 by 3 correlation matrix: {self.noise}")
        if self.omega <= 0 or abs(self.gm) <= 0 or self.sid < 0:
            raise ValueError(f"omega and gm must be positive and sid not negative: {self}")

    @classmethod
    def simple(cls, omega, gm, gds, cgs, cgd, gmb=0.0, sid=0.0):
        """The textbook device: gm, gds, Cgs and Cgd alone."""
        return cls(omega, gm, gmb, 1j * omega * cgs, 1j * omega * cgd, gds, sid=sid)

    @property
    def gds(self):
        return self.y_ds.real

    @property
    def cgs(self):
        return self.y_gs.imag / self.omega

    @property
    def cgd(self):
        return self.y_gd.imag / self.omega


def device_from_y(y, omega, sid=0.0, noise=None):
    """Device from its admittance matrix, rows and columns in the order d, g, s, body at ground.

    With the branches of Device, Y_gd = -y_gd, Y_gs = -y_gs, Y_sd = -y_ds,
    Y_dg = -y_gd + gm, Y_ds = -y_ds - gm - gmb, and the diagonal holds the branches to the body.
    """
    y = np.asarray(y, dtype=complex)
    if y.shape != (3, 3) or not np.all(np.isfinite(y)):
        raise ValueError(f"a device admittance matrix must be 3 by 3 numbers, not {y}")
    d, g, s = 0, 1, 2
    y_gd, y_gs, y_ds = -y[g, d], -y[g, s], -y[s, d]
    gm = y[d, g] - y[g, d]
    gmb = -y[d, s] + y[s, d] - gm
    return Device(omega=omega, gm=gm, gmb=gmb, y_gs=y_gs, y_gd=y_gd, y_ds=y_ds,
                  y_gb=y[g, g] - y_gs - y_gd, y_db=y[d, d] - y_gd - y_ds,
                  y_sb=y[s, s] - y_gs - y_ds - gm - gmb, sid=sid, noise=noise)


TERMINALS = "dgs"


def terminal_noise(resistance, reactance, squares):
    """Correlation matrix of a device's short-circuit noise currents out of d, g and s.

    Each terminal returns to its bias through a small noiseless resistance, or through a small
    reactance jX for one terminal of a pair. squares holds the noise voltage densities squared:
    "d", "g" and "s" across each resistance, "d-g", "d-s" and "g-s" between two resistances,
    and "d-jg", "d-js" and "g-js" between a resistance and a reactance.
    """
    missing = [key for key in ("d", "g", "s", "d-g", "d-s", "g-s", "d-jg", "d-js", "g-js")
               if key not in squares or not math.isfinite(squares[key])]
    if missing or resistance <= 0 or reactance <= 0:
        raise ValueError(f"terminal noise needs every square and positive R and X: {missing}")
    r2 = resistance ** 2
    noise = np.diag([squares[t] / r2 for t in TERMINALS]).astype(complex)
    for i, j in ((0, 1), (0, 2), (1, 2)):
        a, b = TERMINALS[i], TERMINALS[j]
        real = (noise[i, i].real + noise[j, j].real - squares[f"{a}-{b}"] / r2) / 2
        imag = (r2 * noise[i, i].real + reactance ** 2 * noise[j, j].real
                - squares[f"{a}-j{b}"]) / (2 * resistance * reactance)
        noise[i, j] = real + 1j * imag
        noise[j, i] = real - 1j * imag
    return noise


class Network:
    """Nodal admittance matrix of named nodes at one angular frequency; GROUND is dropped."""

    def __init__(self, omega, temp_k):
        self.omega = omega
        self.temp_k = temp_k
        self.nodes = []
        self.stamps = []        # (rows, cols, values)
        self.noise = []         # (nodes, correlation matrix of injected currents, A^2/Hz)

    def index(self, node):
        if node == GROUND:
            return None
        if node not in self.nodes:
            self.nodes.append(node)
        return self.nodes.index(node)

    def block(self, ports, y, noisy=True, temp_k=None):
        """An n-port passive part of admittance matrix y; its thermal noise is 2kT(Y + Y^H)."""
        y = np.atleast_2d(np.asarray(y, dtype=complex))
        if y.shape != (len(ports), len(ports)):
            raise ValueError(f"{len(ports)} ports but a {y.shape} matrix")
        if not np.all(np.isfinite(y)):
            raise ValueError(f"admittance of {ports} is not a number")
        self.stamps.append((list(ports), list(ports), y))
        if noisy:
            temp = self.temp_k if temp_k is None else temp_k
            self.noise.append((list(ports), 2 * BOLTZMANN * temp * (y + y.conj().T)))

    def admittance(self, a, b, y, noisy=True):
        self.block([a, b], [[y, -y], [-y, y]], noisy)

    def capacitor(self, a, b, c):
        self.admittance(a, b, 1j * self.omega * c, noisy=False)

    def resistor(self, a, b, r, noisy=True, temp_k=None):
        g = 1 / r
        self.block([a, b], [[g, -g], [-g, g]], noisy, temp_k)

    def transconductance(self, out_p, out_n, in_p, in_n, g):
        """A current g (V(in_p) - V(in_n)) from out_p through the part to out_n."""
        self.stamps.append(([out_p, out_n], [in_p, in_n], np.array([[g, -g], [-g, g]])))

    def transistor(self, d, g, s, dev, active=True):
        """A device's branches, its two controlled currents and its drain noise; without the
        currents when not active."""
        # the losses of the gate's branches (gate resistance) are thermal noise
        for a, b, y in ((g, s, dev.y_gs), (g, d, dev.y_gd), (g, GROUND, dev.y_gb)):
            self.admittance(a, b, y, noisy=GATE_NOISE and dev.noise is None)
        for a, b, y in ((d, s, dev.y_ds), (d, GROUND, dev.y_db), (s, GROUND, dev.y_sb)):
            self.admittance(a, b, y, noisy=False)
        if active:
            self.transconductance(d, s, g, s, dev.gm)
            self.transconductance(d, s, GROUND, s, dev.gmb)
        if dev.noise is None:
            self.noise.append(([d, s], np.array([[dev.sid, -dev.sid], [-dev.sid, dev.sid]])))
        else:
            self.noise.append(([d, g, s], np.asarray(dev.noise, dtype=complex)))

    def matrix(self):
        for rows, cols, _ in self.stamps:
            for node in rows + cols:
                self.index(node)
        n = len(self.nodes)
        y = np.zeros((n, n), dtype=complex)
        for rows, cols, values in self.stamps:
            for i, row in enumerate(rows):
                for j, col in enumerate(cols):
                    r, c = self.index(row), self.index(col)
                    if r is not None and c is not None:
                        y[r, c] += values[i, j]
        return y

    def transfer(self, out):
        """Voltage at out for a unit current into each node: a row of the impedance matrix."""
        z = np.linalg.inv(self.matrix())
        return z[self.index(out)]

    def voltage_gain(self, node_in, node_out):
        """v(node_out) / v(node_in) for a current into node_in alone."""
        z = np.linalg.inv(self.matrix())
        i, o = self.index(node_in), self.index(node_out)
        return z[o, i] / z[i, i]

    def impedance(self, node):
        """Driving-point impedance at node."""
        return self.transfer(node)[self.index(node)]

    def output_noise(self, out, z_row=None):
        """Noise voltage density squared at out, V^2/Hz, from every noise source."""
        z_row = self.transfer(out) if z_row is None else z_row
        total = 0.0
        for nodes, corr in self.noise:
            idx = [self.index(node) for node in nodes]
            h = np.array([0 if i is None else z_row[i] for i in idx])
            total += float(np.real(h @ corr @ h.conj()))
        return total


def two_port(network, port1, port2):
    """S21 and noise factor with 50 ohm ports: the source at 290 K, the load noiseless."""
    network.resistor(port1, GROUND, Z_PORT, temp_k=T_REF)
    network.resistor(port2, GROUND, Z_PORT, noisy=False)
    z_row = network.transfer(port2)
    i1 = network.index(port1)
    s21 = 2 * z_row[i1] / Z_PORT           # 1 V emf behind 50 ohm is 1/50 A into port 1
    source = 4 * BOLTZMANN * T_REF / Z_PORT * abs(z_row[i1]) ** 2
    factor = network.output_noise(port2, z_row) / source
    return s21, factor


def reflection(network, port):
    """S11 at a port that two_port has terminated: 2 v(port) - 1 for 1 V of emf behind 50 ohm."""
    return 2 * network.impedance(port) / Z_PORT - 1


def db20(value):
    return 20 * math.log10(abs(value))


def db10(value):
    return 10 * math.log10(value)


# RECEIVE PATH, CLOSED FORM
# A designer's view of the same stages: each inductor with the series loss of ind_q10, a tank
# as R, L and C in parallel, a common-source stage as -gm Z, the follower as gm over its
# source's conductance, and the pads as ABCD matrices between 50 ohm ports.
Q_INDUCTOR = 10.0
F_Q = 8.0e9                 # Hz, where ind_q10 has its Q


def inductor_q10(omega, inductance):
    """Impedance of ind_q10: L in series with the resistance that gives Q of 10 at 8 GHz."""
    return 2 * math.pi * F_Q * inductance / Q_INDUCTOR + 1j * omega * inductance


def parallel_resistance(z):
    """The resistance across a reactance that gives the same impedance z."""
    return abs(z) ** 2 / z.real


def tank_impedance(omega, r_parallel, inductance, capacitance):
    return 1 / (1 / r_parallel + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def tuned_stage_gain(gm, z_load):
    """Common-source stage into its load: v_out / v_in."""
    return -gm * z_load


def follower_gain(gm, gmb, gds, z_load):
    """Source follower with its body at ground: v_out / v_in."""
    return gm / (gm + gmb + gds + 1 / z_load)


def series_abcd(z):
    return np.array([[1, z], [0, 1]], dtype=complex)


def shunt_abcd(y):
    return np.array([[1, 0], [y, 1]], dtype=complex)


def abcd_s21(abcd, z0=Z_PORT):
    (a, b), (c, d) = abcd
    return 2 / (a + b / z0 + c * z0 + d)


def pi_pad_s21(r_in, r_series, r_out, z0=Z_PORT):
    chain = shunt_abcd(1 / r_in) @ series_abcd(r_series) @ shunt_abcd(1 / r_out)
    return abcd_s21(chain, z0)


# FIGURES
def worst(errors):
    """Index and magnitude of the largest error in either sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError(f"errors must be finite and not empty: {errors}")
    index = int(np.argmax(np.abs(errors)))
    return index, float(abs(errors[index]))
