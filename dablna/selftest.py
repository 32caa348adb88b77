from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .constants import TONE
from .signal import crossings, interpolate, window_mean
from .wrdata import MeasureError, read

SIG_SPAN = 5e-9     # s, sig is averaged over this span before each strobe
HOLD_AFTER = 1e-9   # s, the result bits are read from this long after DONE rises
CODE_MAX = 31
STEP_DB = 1.0       # attenuation of one code
STEP_LIMIT = 0.5    # dB, a one-code step may depart this far from STEP_DB


@dataclass
class Trial:
    time: float
    code: int
    sig: float
    cmp: bool


@dataclass
class Search:
    code: int
    sig: float
    out_of_range: bool


def s21_db(folder):
    table = read(Path(folder) / "st_ac.dat", "frequency")
    s21 = 2 * interpolate(table.scale, table.complex("v(p2)"), TONE, "st_ac.dat")[0]
    return 20 * np.log10(abs(s21))


class Levels:
    def __init__(self, table):
        self.table = table
        self.time = table.scale
        self.half = table.real("vdd") / 2

    def level(self, name):
        return self.table.real(name) - self.half

    def bit(self, name, at):
        return bool(np.interp(at, self.time, self.level(name)) > 0)

    def bits(self, stem, at):
        return sum(self.bit(f"{stem}{k}", at) << k for k in range(5))

    def word(self, stem):
        return sum((self.level(f"{stem}{k}") > 0).astype(int) << k for k in range(5))


def trials(levels):
    time = levels.time
    strobe = levels.level("strobe")
    sig = levels.table.real("sig")
    rises = crossings(time, strobe, 0.0, rising=True)
    falls = crossings(time, strobe, 0.0, rising=False)

    lna, bypass = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError(f"st_tran.dat: the strobe at {rise * 1e9:.3f} ns never falls")
        trial = Trial(
            time=rise,
            code=levels.bits("code", rise),
            sig=window_mean(time, sig, rise - SIG_SPAN, rise, "st_tran.dat sig"),
            cmp=levels.bit("cmp", later[0]),
        )
        through_lna = levels.bit("en_st", rise)
        through_bypass = levels.bit("en_sb", rise)
        if through_lna == through_bypass:
            raise MeasureError(
                f"st_tran.dat: the strobe at {rise * 1e9:.3f} ns has en_st and en_sb both "
                f"{'high' if through_lna else 'low'}")
        if through_lna:
            if bypass:
                raise MeasureError("st_tran.dat: an LNA strobe follows the bypass search")
            lna.append(trial)
        else:
            bypass.append(trial)
    return lna, bypass


def rebuild(trials, name):
    # The last kept trial of the five is the code, or code 0 from the extra
    # strobe when no trial was kept.
    if len(trials) not in (5, 6):
        raise MeasureError(f"st_tran.dat: the {name} search has {len(trials)} strobes")
    kept = [trial for trial in trials[:5] if trial.cmp]
    if kept:
        if len(trials) == 6:
            raise MeasureError(f"st_tran.dat: the {name} search ended at {kept[-1].code} "
                               "but has an extra strobe")
        return Search(kept[-1].code, kept[-1].sig, kept[-1].code == CODE_MAX)
    if len(trials) != 6 or trials[5].code != 0:
        raise MeasureError(f"st_tran.dat: the {name} search ended at 0 with no strobe at 0")
    return Search(0, trials[5].sig, not trials[5].cmp)


def step_errors(trials, name):
    # Departure of every one-code step from the attenuator's 1 dB. The level
    # falls as the code rises, so a step of +1 code should read -1 dB.
    errors = []
    for before, after in zip(trials[:-1], trials[1:]):
        codes = after.code - before.code
        if abs(codes) != 1:
            continue
        if before.sig <= 0 or after.sig <= 0:
            raise MeasureError(
                f"st_tran.dat: the {name} search steps from code {before.code} to {after.code} "
                f"with sig {before.sig * 1e3:.3f} and {after.sig * 1e3:.3f} mV, not both positive")
        change = 10 * np.log10(after.sig / before.sig)
        error = change + codes * STEP_DB
        if abs(error) > STEP_LIMIT:
            raise MeasureError(
                f"st_tran.dat: the {name} search steps from code {before.code} to {after.code} "
                f"and sig moves {change:+.2f} dB, {error:+.2f} dB from the attenuator's step")
        errors.append(error)
    if not errors:
        raise MeasureError(f"st_tran.dat: the {name} search has no one-code step")
    return errors


def bits_agree(levels, lna, bypass):
    time = levels.time
    done = crossings(time, levels.level("done"), 0.0, rising=True)
    if len(done) == 0:
        raise MeasureError("st_tran.dat: done never rises")
    after = time >= done[0] + HOLD_AFTER
    if not after.any():
        after[-1] = True

    gain = levels.word("gain")[after]
    limit_low = levels.word("limlo")[after]
    limit_high = levels.word("limhi")[after]
    out = (levels.level("range") > 0)[after]
    passed = (levels.level("pass") > 0)[after]
    failed = (levels.level("fail") > 0)[after]

    expected_gain = max(lna.code - bypass.code, 0)
    expected_range = lna.out_of_range or bypass.out_of_range
    expected_pass = ((limit_low <= expected_gain) & (expected_gain <= limit_high)
                     & (not expected_range))
    ok = (np.all(gain == expected_gain) and np.all(out == expected_range)
          and np.all(passed == expected_pass) and np.all(failed == ~expected_pass))
    return int(ok), int(levels.word("gain")[-1])


def measure(folder):
    s21 = s21_db(folder)
    levels = Levels(read(Path(folder) / "st_tran.dat", "time"))
    lna_trials, bypass_trials = trials(levels)
    lna = rebuild(lna_trials, "LNA")
    bypass = rebuild(bypass_trials, "bypass")
    steps = step_errors(lna_trials, "LNA") + step_errors(bypass_trials, "bypass")
    bits_ok, gain_code = bits_agree(levels, lna, bypass)
    out_of_range = lna.out_of_range or bypass.out_of_range

    figures = {
        "bits_ok": bits_ok,
        "gain_code": gain_code,
    }
    notes = []
    if out_of_range:
        notes.append(f"search out of range (LNA code {lna.code}, bypass code {bypass.code}): "
                     "no unquantised gain, error_db and gain_error_db not given")
    else:
        if lna.sig <= 0 or bypass.sig <= 0:
            raise MeasureError("st_tran.dat: sig is not positive at a kept trial")
        gain_unquantised = lna.code - bypass.code + 10 * np.log10(lna.sig / bypass.sig)
        figures["gain_unq_db"] = gain_unquantised
    figures["s21_8g_db"] = s21
    figures["code_lna"] = lna.code
    figures["code_bypass"] = bypass.code
    figures["range_flag"] = int(out_of_range)
    figures["code_margin"] = min(lna.code, CODE_MAX - lna.code,
                                 bypass.code, CODE_MAX - bypass.code)
    figures["step_error_db"] = max(abs(error) for error in steps)
    if not out_of_range:
        # The 1 dB is the worst quantisation of two 1 dB searches.
        figures["error_db"] = abs(figures["gain_unq_db"] - s21) + 1.0
        figures["gain_error_db"] = abs(gain_code - s21)
    return figures, notes
