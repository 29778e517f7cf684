import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "scripts" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

RESET_NAMES = ("unknown_outputs", "failures")

GOOD_TRIM = """1167 searches run
failures = 0
trim_ctrl_bench.sv:213: $finish called at 13654140000 (1ns)
"""

GOOD_RESET = """reset during strobe: outputs before reset 11001000101101
unknown_outputs = 0
failures = 0
"""


def test_good_output_gives_the_counts():
    assert logic_bench.parse_counts(GOOD_TRIM, ("failures",)) == {"failures": 0}
    assert logic_bench.parse_counts(GOOD_RESET, RESET_NAMES) == {"unknown_outputs": 0, "failures": 0}


@pytest.mark.parametrize("unknown, failures", [(0, 3), (3, 0), (12, 7)])
def test_unequal_counts_keep_their_names(unknown, failures):
    text = f"unknown_outputs = {unknown}\nfailures = {failures}\n"
    assert logic_bench.parse_counts(text, RESET_NAMES) == {"unknown_outputs": unknown,
                                                           "failures": failures}
    swapped = f"failures = {failures}\nunknown_outputs = {unknown}\n"
    assert logic_bench.parse_counts(swapped, RESET_NAMES) == {"unknown_outputs": unknown,
                                                              "failures": failures}


@pytest.mark.parametrize("trim, load, reset", [(0, 0, 3), (3, 0, 0), (0, 3, 0), (1, 2, 0)])
def test_failures_add_over_benches(trim, load, reset):
    counts = {"trim_ctrl_bench": {"failures": trim},
              "code_load_bench": {"failures": load},
              "reset_bench": {"unknown_outputs": 5, "failures": reset}}
    assert logic_bench.totals(counts) == {"failures": 3, "unknown_outputs": 5}


def test_missing_count_fails():
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.parse_counts("1167 searches run\n", ("failures",))
    with pytest.raises(logic_bench.BenchError, match="unknown_outputs"):
        logic_bench.parse_counts("failures = 0\n", RESET_NAMES)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts("", ("failures",))


@pytest.mark.parametrize("line", [
    "failures = x",
    "failures = -1",
    "failures = 2.5",
    "failures =",
    "failures = 0 0",
    "failures: 0",
    "failures=0",
    "failures = 1e3",
])
def test_garbled_count_fails(line):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.parse_counts(f"1167 searches run\n{line}\n", ("failures",))


def test_count_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError, match="more than once"):
        logic_bench.parse_counts("failures = 0\nfailures = 4\n", ("failures",))


def test_echo_leaves_no_figure():
    lines = logic_bench.echo("reset_bench", GOOD_RESET)
    assert not any(" = " in line for line in lines)
    assert "reset_bench: failures : 0" in lines


def test_totals_printed_once(monkeypatch, capsys, tmp_path):
    outputs = {"trim_ctrl_bench": "failures = 3\n", "code_load_bench": "failures = 4\n",
               "reset_bench": "unknown_outputs = 0\nfailures = 0\n"}
    monkeypatch.setattr(logic_bench, "run_bench", lambda bench, folder: outputs[bench])
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: "/bin/" + tool)
    assert logic_bench.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line for line in printed if " = " in line] == ["failures = 7", "unknown_outputs = 0"]


def test_missing_tool_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/x")
    assert logic_bench.main(["--folder", str(tmp_path)]) != 0
    assert "vvp not found" in capsys.readouterr().err


@pytest.mark.parametrize("garbled", ["trim_ctrl_bench", "code_load_bench", "reset_bench"])
def test_garbled_bench_output_fails(monkeypatch, capsys, tmp_path, garbled):
    outputs = {"trim_ctrl_bench": "failures = 0\n", "code_load_bench": "failures = 0\n",
               "reset_bench": GOOD_RESET}
    outputs[garbled] = outputs[garbled].replace("failures = 0", "failures = many")
    monkeypatch.setattr(logic_bench, "run_bench", lambda bench, folder: outputs[bench])
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: "/bin/" + tool)
    assert logic_bench.main(["--folder", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_compile_error_fails(monkeypatch, tmp_path):
    def refuse(command, **options):
        return subprocess.CompletedProcess(command, 1, "", "syntax error\n")
    monkeypatch.setattr(logic_bench.subprocess, "run", refuse)
    with pytest.raises(logic_bench.BenchError, match="does not compile"):
        logic_bench.run_bench("trim_ctrl_bench", tmp_path)


def test_benches_pass(tmp_path):
    run = subprocess.run(["python3", str(ROOT / "scripts" / "logic_bench.py"), "--folder", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]
