"""ngspice runner tests"""

import math
from pathlib import Path

import pytest

from processes import running_in
from urma import kit
from urma.spice import Job, SpiceError, check_output, parse_values, render, run, run_all

RC_DECK = """* RC step against a hand calculation
.param r=10k c=100f
v1 in 0 pwl(0 0 1p 1)
r1 in out 'r'
c1 out 0 'c'
.control
set num_threads=1
tran 1p 5n 0 2p
meas tran m_half when v(out)=0.5 rise=1
echo "half = $&m_half"
.endc
.end
"""


def spiceinit() -> Path:
    return kit.kit_paths().spiceinit


# parsing

def test_values_are_read():
    values = parse_values("junk line\nd1_0 = 1.5E-11\n  s1_0 =  2e-12 \nm_d1 = 3 targ= 4 trig= 1\n", ["d1_0", "s1_0"])
    assert values == {"d1_0": 1.5e-11, "s1_0": 2e-12}


def test_missing_value_fails():
    with pytest.raises(SpiceError, match="missing"):
        parse_values("d1_0 = 1\n", ["d1_0", "d2_0"])


def test_empty_value_fails():
    with pytest.raises(SpiceError, match="no numeric value"):
        parse_values("bad_out = \n", ["bad_out"])


def test_garbled_value_fails():
    with pytest.raises(SpiceError, match="no numeric value"):
        parse_values("d1_0 = 1.2.3\n", ["d1_0"])


def test_not_finite_value_fails():
    with pytest.raises(SpiceError, match="nan"):
        parse_values("d1_0 = nan\n", ["d1_0"])


def test_value_printed_twice_fails():
    with pytest.raises(SpiceError, match="twice"):
        parse_values("d1_0 = 1\nd1_0 = 2\n", ["d1_0"])


@pytest.mark.parametrize("line", [
    "Error: measure  bad  trig(TARG) : out of interval",
    " meas tran bad trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1 failed!",
    "Warning from checkvalid: vector x is not available",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_trouble_in_output_fails(line):
    with pytest.raises(SpiceError, match="ngspice said"):
        check_output("", line)
    with pytest.raises(SpiceError, match="ngspice said"):
        check_output(line, "")


def test_clean_output_passes():
    check_output("No. of Data Rows : 820\nd1_0 = 1e-11\n", "")


# templates

def test_render_fills_values(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("* title ${cell}\necho \"x = $$&m_x\"\n")
    assert render(template, {"cell": "inv"}) == "* title inv\necho \"x = $&m_x\"\n"


def test_render_without_a_value_fails(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("* title ${cell} ${load}\n")
    with pytest.raises(SpiceError, match="no value"):
        render(template, {"cell": "inv"})


def test_render_of_a_missing_template_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing.sp"):
        render(tmp_path / "missing.sp", {})


def test_every_project_template_renders_only_with_all_values():
    for name in ("arc.sp", "arc_point.sp", "leakage.sp", "leakage_state.sp"):
        with pytest.raises(SpiceError, match="no value"):
            render(name, {})


# runs

def test_rc_step_matches_hand_calculation(tmp_path):
    job = run(Job("rc", RC_DECK, tmp_path / "rc", ["half"], spiceinit()))
    expected = 10e3 * 100e-15 * math.log(2)
    print(f"RC half time {job.result['half']:.4e} s, hand {expected:.4e} s")
    assert job.result["half"] == pytest.approx(expected, rel=0.01)
    assert (tmp_path / "rc" / ".spiceinit").exists()


def test_failed_measure_fails_the_job(tmp_path):
    deck = RC_DECK.replace("v(out)=0.5", "v(out)=2.0")
    with pytest.raises(SpiceError):
        run(Job("rc", deck, tmp_path / "rc", ["half"], spiceinit()))


def test_a_deck_that_does_not_parse_fails(tmp_path):
    deck = RC_DECK.replace("r1 in out 'r'", "r1 in out")
    with pytest.raises(SpiceError):
        run(Job("rc", deck, tmp_path / "rc", ["half"], spiceinit()))


def test_pool_rejects_zero_workers_and_shared_names(tmp_path):
    job = Job("rc", RC_DECK, tmp_path / "rc", ["half"], spiceinit())
    with pytest.raises(SpiceError, match="at least 1"):
        run_all([job], 0)
    with pytest.raises(SpiceError, match="share a name"):
        run_all([job, Job("rc", RC_DECK, tmp_path / "rc2", ["half"], spiceinit())], 2)


def test_pool_runs_each_job_in_its_own_folder(tmp_path):
    jobs = [Job(f"rc{index}", RC_DECK, tmp_path / f"rc{index}", ["half"], spiceinit()) for index in range(3)]
    done = run_all(jobs, 2)
    assert [job.name for job in done] == ["rc0", "rc1", "rc2"]
    assert len({job.folder for job in done}) == 3


SLOW_DECK = """* RC deck that runs for about a minute unless it is ended
v1 in 0 sin(0 1 10g)
r1 in out 10k
c1 out 0 100f
.control
set num_threads=1
repeat 2000
  tran 1f 10p 0 1f
  destroy all
end
echo "half = 1"
.endc
.end
"""


def test_a_failed_deck_ends_the_decks_still_running(tmp_path):
    slow = Job("slow", SLOW_DECK, tmp_path / "slow", ["half"], spiceinit())
    broken = Job("broken", RC_DECK.replace("r1 in out 'r'", "r1 in out"), tmp_path / "broken", ["half"], spiceinit())
    with pytest.raises(SpiceError, match="broken"):
        run_all([slow, broken], 2)

    # the slow deck writes its log only when ngspice returns by itself
    assert not (tmp_path / "slow" / "ngspice.log").exists()
    assert not running_in(tmp_path)

    # a later pool still runs
    assert run_all([Job("rc", RC_DECK, tmp_path / "rc", ["half"], spiceinit())], 1)[0].result["half"] > 0


def test_a_stop_refuses_new_runs_until_the_process_ends(tmp_path, monkeypatch):
    from urma import spice

    monkeypatch.setattr(spice, "_stopping", spice.threading.Event())
    assert spice.stop_children() == 0
    with pytest.raises(spice.Stopped, match="not started"):
        run(Job("rc", RC_DECK, tmp_path / "rc", ["half"], spiceinit()))


# progress lines

class Clock:
    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


def test_progress_prints_a_deck_only_after_the_interval_and_always_the_last():
    from urma.spice import Progress

    clock, lines = Clock(), []
    progress = Progress("round 0", 4, 40, lines.append, every=5.0, clock=clock)
    clock.now += 4.99
    progress.deck_done(10)
    assert lines == []
    clock.now += 0.02
    progress.deck_done(10)
    assert lines == ["round 0: 2 of 4 decks, 20 of 40 points, 5 s elapsed, about 5 s left"]
    clock.now += 1.0
    progress.deck_done(5)
    assert len(lines) == 1
    clock.now += 1.0
    progress.deck_done(15)
    assert lines[-1] == "round 0: 4 of 4 decks, 40 of 40 points, 7 s elapsed, done"


def test_progress_estimate_uses_points_not_decks():
    from urma.spice import Progress

    clock, lines = Clock(), []
    progress = Progress("loads", 3, 100, lines.append, every=0.0, clock=clock)
    clock.now += 60
    progress.deck_done(25)
    clock.now += 30
    progress.deck_done(50)
    assert lines == ["loads: 1 of 3 decks, 25 of 100 points, 1 min 00 s elapsed, about 3 min 00 s left",
                     "loads: 2 of 3 decks, 75 of 100 points, 1 min 30 s elapsed, about 30 s left"]


def test_progress_refuses_an_empty_plan_and_more_than_planned():
    from urma.spice import Progress

    with pytest.raises(ValueError, match="nothing to run"):
        Progress("round 0", 0, 10, print)
    progress = Progress("round 0", 1, 10, print, clock=Clock())
    with pytest.raises(ValueError, match="more done"):
        progress.deck_done(11)


def test_the_pool_reports_each_deck_as_it_finishes(tmp_path):
    class Seen(Exception):
        pass

    # a report that stops the pool proves it came while the slow deck still ran
    def report(job):
        raise Seen(job.name)

    slow = Job("slow", SLOW_DECK, tmp_path / "slow", ["half"], spiceinit())
    fast = Job("rc", RC_DECK, tmp_path / "rc", ["half"], spiceinit())
    with pytest.raises(Seen, match="rc"):
        run_all([slow, fast], 2, report)
    assert not (tmp_path / "slow" / "ngspice.log").exists()
    assert not running_in(tmp_path)


# processor time of each tool run

def test_a_run_counts_its_own_processor_time_not_the_wall_clock(tmp_path):
    import os
    import sys

    from urma.spice import run_process

    environment = dict(os.environ)
    idle = run_process([sys.executable, "-c", "import time; time.sleep(1.0)"], tmp_path, environment)
    busy = run_process([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                        "while time.process_time() < end: pass"], tmp_path, environment)
    print(f"sleeping 1 s: {idle.cpu_seconds:.3f} CPU s; busy for 0.6 CPU s: {busy.cpu_seconds:.3f} CPU s")
    assert idle.returncode == 0 and busy.returncode == 0
    assert idle.cpu_seconds < 0.3
    assert 0.6 <= busy.cpu_seconds < 1.2


def test_a_run_reads_the_resident_memory_of_the_tool_itself(tmp_path):
    import os
    import sys

    from urma.spice import run_process

    # a tool that holds 150 MB, and one that holds little, each for a second
    environment = dict(os.environ)
    large = run_process([sys.executable, "-c", "import time\nblock = bytearray(150 * 1024 * 1024)\n"
                         "time.sleep(1.0)"], tmp_path, environment)
    small = run_process([sys.executable, "-c", "import time; time.sleep(1.0)"], tmp_path, environment)
    print(f"holding 150 MB: {large.peak_kb / 1024:.1f} MB read; holding nothing: {small.peak_kb / 1024:.1f} MB read")
    assert 150 * 1024 <= large.peak_kb < 200 * 1024
    assert 0 < small.peak_kb < 50 * 1024


def test_a_run_keeps_its_exit_status_and_both_streams(tmp_path):
    import os
    import sys

    from urma.spice import run_process

    done = run_process([sys.executable, "-c", "import sys; print('out'); print('err', file=sys.stderr); sys.exit(3)"],
                       tmp_path, dict(os.environ))
    assert (done.returncode, done.stdout, done.stderr) == (3, "out\n", "err\n")


def test_a_run_past_its_time_out_is_ended(tmp_path):
    import os
    import subprocess
    import sys

    from urma.spice import run_process

    with pytest.raises(subprocess.TimeoutExpired):
        run_process([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, dict(os.environ), timeout=0.5)
    assert not running_in(tmp_path)


def test_the_job_carries_the_processor_time_of_its_ngspice_run(tmp_path):
    job = run(Job("rc", RC_DECK, tmp_path / "rc", ["half"], spiceinit()))
    print(f"RC deck: {job.cpu_seconds:.3f} CPU s, {job.seconds:.3f} s wall")
    assert 0 < job.cpu_seconds <= job.seconds + 0.05
