# ----------------------------------------------------------------------------
# test_run_all.py    Verdicts of the bench runner from signoff's output
# ----------------------------------------------------------------------------

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_all", ROOT / "benches" / "run_all.py")
run_all = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_all)

MISSED = """\
pulse tt: overshoot_pct=0.4827, rise_ps=25.961, zt_peaking_db=2.0843, zt_1ghz_ohm=559.31
row overshoot, met on the schematic: 0.4827 % (at most 10) at tt
row transimpedance_peaking, missed on the schematic: 2.0843 dB (at most 1) at tt
Not a sign-off. Schematic of sorfeed; runs in build/signoff/sorfeed.sim.pulse/spec
"""

FAILED = """\
loop tt: the command of bench loop exited with 1: loop: no instance xrb in subcircuit sorfeed_bias
row loop_phase_margin, not measured: 1 of 1 runs gave no value: at tt, the command of bench loop exited with 1
row servo_loop_gain, not measured: 1 of 1 runs gave no value: at tt, the command of bench loop exited with 1
Not a sign-off. Schematic of sorfeed_amp, sorfeed_bias; runs in build/signoff/sorfeed.sim.loop/spec
"""

MET = """\
noise tt: nf_2ghz_db=3.1
row noise_figure, met on the schematic: 3.1 dB (at most 4) at tt
"""

ROWLESS = "step tt: step_overshoot_pct=30.885, step_settle_us=0.2454\n"


@pytest.mark.parametrize("text, code, ran, words", [
    (MISSED,  1, True,  "ran, 1 missed (transimpedance_peaking)"),
    (MET,     0, True,  "ran, 0 missed"),
    (ROWLESS, 0, True,  "ran, 0 missed"),
    (FAILED,  1, False, "could not run: no value for loop_phase_margin, servo_loop_gain"),
    (MET,     2, False, "could not run: signoff sim exited with 2"),
    ("",      1, False, "could not run: no figures printed"),
    (MET,     1, False, "could not run: signoff sim exited with 1 and no row missed"),
])
def test_verdicts(text, code, ran, words):
    assert run_all.judge(text.splitlines(), code) == (ran, words)


def test_a_failed_run_beside_a_missed_row_is_a_failure():
    text = MISSED + "row rise, not measured: 1 of 2 runs gave no value: at tt vdd=2.375, ngspice stopped\n"
    assert run_all.judge(text.splitlines(), 1)[0] is False


def test_every_bench_of_the_configuration_is_run():
    config = (ROOT / "signoff" / "sorfeed.toml").read_text()
    names = [bench["name"] for bench in tomllib.loads(config)["bench"]]
    assert sorted(run_all.BENCHES) == sorted(names)
