import pytest

from tally import cost

CASES = "tests/cases"


def stat_line(command, user, system):
    fields = ["S", "1", "1", "1", "0", "-1", "4194560", "100", "0", "0", "0", str(user), str(system), "0", "0", "20", "0", "1", "0"]
    return f"4242 ({command}) " + " ".join(fields)


def test_stat_takes_user_and_system_time():
    command, seconds = cost.parse_stat(stat_line("ngspice", 7 * cost.TICKS, 2 * cost.TICKS))
    assert command == "ngspice"
    assert seconds == pytest.approx(9.0)


def test_stat_command_with_spaces_and_parentheses():
    command, seconds = cost.parse_stat(stat_line("odd (name) x", 3 * cost.TICKS, 0))
    assert command == "odd (name) x"
    assert seconds == pytest.approx(3.0)


@pytest.mark.parametrize("line", ["", "4242 ngspice S 1 2", stat_line("ngspice", "x", 1), "4242 (ngspice) S 1 2 3"])
def test_stat_refuses_garbled(line):
    with pytest.raises(cost.CostError):
        cost.parse_stat(line)


def test_run_of_ngspice_deck():
    argv = ["/usr/local/bin/ngspice", "-b", "/ci/build/signoff/teak_tally/spec/wake/slow_cold/run.sp"]
    assert cost.run_of(argv) == ("wake", "slow_cold")


def test_run_of_keeps_only_runs_below_the_folder():
    argv = ["ngspice", "-b", "/ci/main/build/signoff/x/spec/wake/typical/run.sp"]
    assert cost.run_of(argv, "/ci/main") == ("wake", "typical")
    assert cost.run_of(argv, "/elsewhere") is None


@pytest.mark.parametrize("argv", [
    ["python3", "/x/spec/wake/typical/run.sp"],
    ["ngspice", "-b", "/tmp/deck.sp"],
    ["ngspice"],
    [],
])
def test_run_of_ignores_other_processes(argv):
    assert cost.run_of(argv) is None


def test_snapshot_reads_a_process_table(tmp_path):
    for pid, argv, ticks in ((11, ["ngspice", "-b", "/r/spec/convert/typical/run.sp"], 5),
                             (12, ["vvp", "-n", "x.vvp"], 9),
                             (13, ["ngspice", "-b", "/r/spec/power/typical/run.sp"], 2)):
        folder = tmp_path / str(pid)
        folder.mkdir()
        (folder / "cmdline").write_bytes(b"\0".join(word.encode() for word in argv) + b"\0")
        (folder / "stat").write_text(stat_line(argv[0], ticks * cost.TICKS, 0))
    (tmp_path / "self").mkdir()
    runs = cost.snapshot(str(tmp_path))
    assert runs == {11: (("convert", "typical"), 5.0), 13: (("power", "typical"), 2.0)}


def test_record_keeps_the_last_and_largest_sample():
    runs = cost.read_record(f"{CASES}/cpu_record.txt")
    assert runs[101] == (("convert", "typical"), 90.0)
    assert runs[102] == (("convert", "slow_cold"), 120.0)
    assert runs[103] == (("signature", "typical_sample_1"), 1200.0)


def test_bench_table_sums_runs_and_picks_the_longest():
    table = cost.by_bench(cost.read_record(f"{CASES}/cpu_record.txt"))
    assert table["convert"] == (2, pytest.approx(3.5), pytest.approx(2.0))
    assert table["signature"] == (1, pytest.approx(20.0), pytest.approx(20.0))
    # the longest run is found whichever order the runs come in
    reversed_runs = {1: (("convert", "a"), 120.0), 2: (("convert", "b"), 90.0)}
    assert cost.by_bench(reversed_runs)["convert"][2] == pytest.approx(2.0)


def test_report_orders_by_cost_and_totals():
    text = cost.report(cost.read_record(f"{CASES}/cpu_record.txt"))
    lines = text.splitlines()
    assert lines[1].split()[0] == "signature"
    assert lines[2].split()[0] == "convert"
    assert lines[-1].split()[-1] == "23.5"


@pytest.mark.parametrize("name", ["cpu_record_short.txt", "cpu_record_garbled.txt", "missing.txt"])
def test_record_refuses_garbled_or_missing(name):
    with pytest.raises(cost.CostError):
        cost.read_record(f"{CASES}/{name}")


def test_record_refuses_a_process_with_two_runs(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("5 convert typical 1.0\n5 wake typical 2.0\n")
    with pytest.raises(cost.CostError):
        cost.read_record(record)


def test_empty_record_has_no_report(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("")
    with pytest.raises(cost.CostError):
        cost.report(cost.read_record(record))
