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
    lna_gain_db: float      # LNA input to RFOUT, loaded by R_TERM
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
    noise in A^2/Hz.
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

    def __post_init__(self):
        values = [value for name, value in self.__dict__.items()]
        if not all(np.isfinite(value) for value in values):
            raise ValueError(f"a device value is not a number: {self}")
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


def device_from_y(y, omega, sid):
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
                  y_sb=y[s, s] - y_gs - y_ds - gm - gmb, sid=sid)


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

    def transistor(self, d, g, s, dev):
        """A device's branches, its two controlled currents and its drain noise."""
        # the losses of the gate's branches (gate resistance) are thermal noise
        for a, b, y in ((g, s, dev.y_gs), (g, d, dev.y_gd), (g, GROUND, dev.y_gb)):
            self.admittance(a, b, y, noisy=GATE_NOISE)
        for a, b, y in ((d, s, dev.y_ds), (d, GROUND, dev.y_db), (s, GROUND, dev.y_sb)):
            self.admittance(a, b, y, noisy=False)
        self.transconductance(d, s, g, s, dev.gm)
        self.transconductance(d, s, GROUND, s, dev.gmb)
        self.noise.append(([d, s], np.array([[dev.sid, -dev.sid], [-dev.sid, dev.sid]])))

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


def db20(value):
    return 20 * math.log10(abs(value))


def db10(value):
    return 10 * math.log10(value)
