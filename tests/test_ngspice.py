import resource

import pytest

from buds import ngspice, sizing

CASES = sizing.ROOT / "tests" / "cases" / "ngspice"
EXPECTED = ("read_current", "read_bump", "write_margin")


def case(name):
    return (CASES / f"{name}.txt").read_text()


# LOGS

def test_good_log():
    series = ngspice.parse(case("good"), EXPECTED)
    assert series["read_current"] == [pytest.approx(5.14869e-5)]
    assert series["write_margin"] == [pytest.approx(0.4676149)]
    assert series["cross_time"] == [pytest.approx(1.25e-9)]


@pytest.mark.parametrize("name, message", [
    ("garbled", "is no name = number"),
    ("empty_value", "is no name = number"),
    ("nan_value", "is no name = number"),
    ("failed_measure", "measure write_margin failed"),
    ("missing_value", "no value for read_bump"),
    ("error_line", "could not find a valid modelname"),
    ("no_values", "no value printed"),
])
def test_bad_logs_raise(name, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.parse(case(name), EXPECTED)


def test_infinite_value_raises():
    with pytest.raises(ngspice.NgspiceError, match="is 1e999"):
        ngspice.parse("read_bump = 1e999\n")


# RUNS

VALUE_DECK = """* value
v1 a 0 1.5
r1 a 0 1k
.control
op
let current = -i(v1)
echo "current = $&current"
echo "threads = $num_threads"
.endc
.end
"""


def test_run_collects_values_in_own_folder(tmp_path):
    result = ngspice.run("value", VALUE_DECK, tmp_path / "value", expected=("current",))
    assert result.values["current"] == pytest.approx(1.5e-3)
    assert result.values["threads"] == 1
    assert (tmp_path / "value" / "run.log").is_file()
    assert (tmp_path / "value" / ".spiceinit").read_text().startswith("set num_threads=1")


# CPU time against the children's rusage of this process, which starts only this run meanwhile. The transient takes
# about half a second, long enough that a lost system time or a factor of 2 shows.
def test_cpu_time_of_a_run_is_that_of_its_process(tmp_path):
    # enough work that the CPU seconds stand well clear of the 0.2 s floor on the fastest machine of our kind
    deck = VALUE_DECK.replace("op", "tran 1p 500n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = ngspice.run("cpu", deck.replace("v1 a 0 1.5", "v1 a 0 sin(0 1.5 1g)"), tmp_path / "cpu")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seen = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert seen > 0.2
    assert result.cpu_s == pytest.approx(seen, rel=0.05)


def test_failed_measure_in_run_raises(tmp_path):
    deck = VALUE_DECK.replace("op", "dc v1 0 1 0.1\nmeas dc never find v(a) when v(a)=5")
    with pytest.raises(ngspice.NgspiceError, match="measure never failed"):
        ngspice.run("measure", deck, tmp_path / "measure")


def test_nonzero_exit_raises(tmp_path):
    deck = VALUE_DECK.replace(".endc", "quit 3\n.endc")
    with pytest.raises(ngspice.NgspiceError, match="exit code 3"):
        ngspice.run("exit", deck, tmp_path / "exit")


def test_time_out_raises(tmp_path):
    deck = VALUE_DECK.replace(".endc", "shell sleep 20\n.endc")
    with pytest.raises(ngspice.NgspiceError, match="timed out"):
        ngspice.run("slow", deck, tmp_path / "slow", timeout_s=2)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not installed"):
        ngspice.run("none", VALUE_DECK, tmp_path / "none")


def test_pool_names_every_failure(tmp_path):
    decks = {"good": VALUE_DECK, "bad1": VALUE_DECK.replace("1.5", "{nowhere}"), "bad2": VALUE_DECK.replace("op", "op\nfoo")}
    with pytest.raises(ngspice.NgspiceError, match="2 of 3 runs failed") as error:
        ngspice.run_many(decks, tmp_path, workers=2, expected=("current",))
    assert "bad1" in str(error.value) and "bad2" in str(error.value) and "good:" not in str(error.value)


def test_pool_results(tmp_path):
    decks = {f"run{number}": VALUE_DECK.replace("1.5", str(number)) for number in range(1, 4)}
    results = ngspice.run_many(decks, tmp_path, workers=3, expected=("current",))
    assert [results[name].values["current"] for name in decks] == pytest.approx([1e-3, 2e-3, 3e-3])
    assert len({results[name].folder for name in decks}) == 3


# SHARED FOLDERS

def test_worker_pool_reuses_one_folder_a_worker(tmp_path):
    jobs = {f"run{number}": (VALUE_DECK.replace("1.5", str(number)), ("current",), None) for number in range(1, 6)}
    found = ngspice.run_pool(jobs, tmp_path, workers=2)
    assert [found[name]["current"] for name in jobs] == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["worker0", "worker1"]


def test_worker_pool_keeps_failures_apart(tmp_path):
    def unreadable(result):
        raise ValueError("no curve file")

    jobs = {"good": (VALUE_DECK, ("current",), lambda result: result.values["current"] * 2),
            "bad": (VALUE_DECK.replace("op", "op\nfoo"), ("current",), None),
            "unread": (VALUE_DECK, ("current",), unreadable)}
    done = []
    found = ngspice.run_pool(jobs, tmp_path, workers=2, on_done=done.append)
    assert found["good"] == pytest.approx(3e-3)
    assert isinstance(found["bad"], ngspice.NgspiceError) and "bad:" in str(found["bad"])
    assert isinstance(found["unread"], ngspice.NgspiceError) and "no curve file" in str(found["unread"])
    assert (tmp_path / "failed" / "bad.log").is_file()
    assert sorted(done) == ["bad", "good", "unread"]


def test_worker_pool_needs_a_worker(tmp_path):
    with pytest.raises(ValueError, match="at least one"):
        ngspice.run_pool({}, tmp_path, workers=0)
