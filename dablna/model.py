import math
from dataclasses import dataclass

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
