import threading
import time

from verification import run


class FakeRunner:
    """Stands in for the cocotb runner: writes a results file for each case, failing those named."""

    def __init__(self, failing=(), silent=()):
        self.failing, self.silent = set(failing), set(silent)
        self.lock = threading.Lock()
        self.events = []

    def test(self, test_module, testcase, results_xml, **settings):
        case = testcase[0]
        with self.lock:
            self.events.append(("start", case))
        time.sleep(0.05)
        if case not in self.silent:
            failure = "<failure/>" if case in self.failing else ""
            with open(results_xml, "w") as stream:
                stream.write(f'<testsuites><testsuite><testcase name="{case}">{failure}</testcase></testsuite></testsuites>')
        with self.lock:
            self.events.append(("end", case))


CASES = ["power_up", "second", "third", "fourth", "fifth", "sixth"]


def test_power_up_ends_before_any_other_case_starts(tmp_path):
    runner = FakeRunner()
    outcomes = run.run_module(runner, tmp_path, "verification.test_fake", CASES, {})
    assert outcomes == {case: True for case in CASES}
    assert runner.events[:2] == [("start", "power_up"), ("end", "power_up")]
    # the later cases overlap
    starts = [n for n, (kind, _) in enumerate(runner.events) if kind == "start"]
    first_end = next(n for n, (kind, case) in enumerate(runner.events) if kind == "end" and case != "power_up")
    assert sum(1 for n in starts if n < first_end) > 2


def test_failed_and_silent_cases_count_as_failed(tmp_path):
    runner = FakeRunner(failing=["third"], silent=["fifth"])
    outcomes = run.run_module(runner, tmp_path, "verification.test_fake", CASES, {})
    assert list(outcomes) == CASES
    assert [case for case, passed in outcomes.items() if not passed] == ["third", "fifth"]


def test_failed_power_up_still_reports_every_case(tmp_path):
    runner = FakeRunner(failing=["power_up"])
    outcomes = run.run_module(runner, tmp_path, "verification.test_fake", CASES, {})
    assert outcomes["power_up"] is False and all(outcomes[case] for case in CASES[1:])
