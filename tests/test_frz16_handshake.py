"""bf33_frz16 four-phase handshake in Icarus Verilog."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from bide import frz16

TESTBENCH = Path("tests/frz16_handshake.v")
MACRO = Path("cells/bf33_frz16.v")
FAULTS = Path("tests/faults")
CASES = Path("tests/cases")

CASE_ORDER = ("reset", "chain", "hold_during_freeze", "freeze_during_hold", "abort", "reset_during_freeze")
# cycles beyond the chain: the hold during a freeze, the freeze behind a hold, the cycle after a reset
EXTRA_CYCLES = 3
# y and rdy at every sample, and the judgements of the six cases outside the chain's samples
CYCLE_CHECKS = 2
CASE_CHECKS = 18

TIME = r"(\d+\.\d{3})"
LINES = {
    "CASE": re.compile(rf"CASE name=(\w+) time={TIME}$"),
    "PROGRESS": re.compile(rf"PROGRESS cycles=(\d+) of=(\d+) time={TIME} failures=(\d+)$"),
    "FAIL": re.compile(rf"FAIL case=(\w+) cycle=(\d+) time={TIME} (\S.*)$"),
    "STALL": re.compile(rf"STALL case=(\w+) cycle=(\d+) time={TIME} steps=(\d+) wait=(\S.*)$"),
    "SUMMARY": re.compile(rf"SUMMARY cycles=(\d+) chain_cycles=(\d+) checks=(\d+) failures=(\d+) stalls=(\d+) "
                          rf"time={TIME}$"),
}


class HandshakeError(RuntimeError):
    pass


@dataclass
class Failure:
    case: str
    cycle: int
    time: float
    message: str


@dataclass
class Stall:
    case: str
    cycle: int
    time: float
    steps: int
    wait: str


@dataclass
class Transcript:
    cases: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    stalls: list = field(default_factory=list)
    summary: dict = field(default_factory=dict)


# transcript

def read_transcript(text):
    """Lines of a testbench run, refused when a line is unknown or the summary is missing or disagrees."""
    transcript = Transcript()
    for number, line in enumerate(text.splitlines(), 1):
        if transcript.summary:
            raise HandshakeError(f"line {number} follows the summary: {line!r}")
        kind = line.split(" ", 1)[0]
        match = LINES[kind].match(line) if kind in LINES else None
        if not match:
            raise HandshakeError(f"line {number} is not a testbench line: {line!r}")
        fields = match.groups()
        if kind == "CASE":
            transcript.cases.append(fields[0])
        elif kind == "FAIL":
            transcript.failures.append(Failure(fields[0], int(fields[1]), float(fields[2]), fields[3]))
        elif kind == "STALL":
            transcript.stalls.append(Stall(fields[0], int(fields[1]), float(fields[2]), int(fields[3]), fields[4]))
        elif kind == "SUMMARY":
            names = ("cycles", "chain_cycles", "checks", "failures", "stalls")
            transcript.summary = {name: int(value) for name, value in zip(names, fields)}
            transcript.summary["time"] = float(fields[5])
    if not transcript.summary:
        raise HandshakeError("the testbench printed no summary")
    for name, found in (("failures", transcript.failures), ("stalls", transcript.stalls)):
        if transcript.summary[name] != len(found):
            raise HandshakeError(f"the summary gives {transcript.summary[name]} {name} against {len(found)} printed")
    return transcript


def judge(transcript, changes):
    """Reasons why a run over a chain of changes failed, empty when it passed."""
    problems = [f"{failure.case} cycle {failure.cycle} at {failure.time} ns: {failure.message}"
                for failure in transcript.failures]
    problems += [f"{stall.case} cycle {stall.cycle} at {stall.time} ns stalled after {stall.steps} steps "
                 f"waiting for {stall.wait}" for stall in transcript.stalls]
    summary = transcript.summary
    if summary["chain_cycles"] != changes:
        problems.append(f"{summary['chain_cycles']} chain cycles, expected {changes}")
    if summary["cycles"] != changes + EXTRA_CYCLES:
        problems.append(f"{summary['cycles']} cycles, expected {changes + EXTRA_CYCLES}")
    if summary["checks"] != CYCLE_CHECKS * changes + CASE_CHECKS:
        problems.append(f"{summary['checks']} checks, expected {CYCLE_CHECKS * changes + CASE_CHECKS}")
    if tuple(transcript.cases) != CASE_ORDER:
        problems.append(f"cases {', '.join(transcript.cases) or 'none'}, expected {', '.join(CASE_ORDER)}")
    return problems


# runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise HandshakeError(f"{name} is not on the PATH")
    return path


def cell_models(design):
    return [Path("cells") / f"{cell}.v" for cell in sorted({instance.cell for instance in design.instances})]


def write_chain(path, values):
    for value in values:
        if not isinstance(value, int) or not 0 <= value < 16:
            raise HandshakeError(f"chain value {value!r} is not a value of a and b")
    path.write_text("".join(f"{value:x}\n" for value in values))


def build(workdir, macro_file):
    image = workdir / "frz16_handshake.vvp"
    models = cell_models(frz16.macro())
    command = [tool("iverilog"), "-g2012", "-gspecify", f"-DCONTROL_NET={frz16.CONTROL}", "-o", str(image),
               str(TESTBENCH), str(macro_file), *map(str, models)]
    print(f"compiling {macro_file} with {len(models)} cell models", flush=True)
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or run.stdout.strip() or run.stderr.strip():
        raise HandshakeError(f"iverilog exited with {run.returncode}: {run.stdout}{run.stderr}".strip())
    return image


def simulate(image, chain_file, values):
    command = [tool("vvp"), "-n", str(image), f"+chain={chain_file}", f"+values={values}"]
    print(f"simulating {values - 1} changes from {chain_file}", flush=True)
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(f"  {line}", end="", flush=True)
            lines.append(line)
        status = process.wait()
    if status != 0:
        raise HandshakeError(f"vvp exited with {status}")
    return "".join(lines)


def run_handshake(workdir, macro_file=MACRO, chain=None):
    chain = frz16.transition_chain() if chain is None else chain
    chain_file = workdir / "chain.hex"
    write_chain(chain_file, chain)
    return read_transcript(simulate(build(workdir, macro_file), chain_file, len(chain)))


def patched_macro(workdir, patch):
    """A copy of the macro's Verilog with a planted fault applied."""
    copy = workdir / MACRO
    copy.parent.mkdir(parents=True)
    shutil.copy(MACRO, copy)
    run = subprocess.run(["patch", "--batch", "--forward", "-p1", "-d", str(workdir), "-i", str(patch.resolve())],
                         capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    return copy


def fake_tool(directory, name, script):
    directory.mkdir(exist_ok=True)
    path = directory / name
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)


def case(name):
    return (CASES / name).read_text()


# the macro as committed

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return run_handshake(tmp_path_factory.mktemp("frz16"))


def test_handshake_passes_every_change(committed):
    changes = len(frz16.transition_chain()) - 1
    problems = judge(committed, changes)
    print(f"{committed.summary['cycles']} cycles, {committed.summary['checks']} checks, "
          f"{committed.summary['time']} ns simulated")
    assert problems == []


def test_chain_walks_every_change_once():
    chain = frz16.transition_chain()
    changes = list(zip(chain, chain[1:]))
    print(f"{len(chain)} values, first {chain[:6]}")
    assert len(changes) == 240
    assert set(changes) == {(before, after) for before in range(16) for after in range(16) if before != after}


# planted faults

@pytest.mark.parametrize("patch, failing_case, words", [
    ("frz16_y_swapped.patch", "chain", "y = "),
    ("frz16_last_gate_on_grant.patch", "chain", "after the sample"),
    ("frz16_nand_from_frz.patch", "freeze_during_hold", "must stay released"),
    ("frz16_nand_from_req.patch", "reset_during_freeze", "must stay released"),
    ("frz16_rdy_from_grant.patch", "abort", "must stay high"),
    ("frz16_hold_unarbitrated.patch", "hold_during_freeze", "hgnt = 1"),
])
def test_planted_fault_is_reported(tmp_path, patch, failing_case, words):
    transcript = run_handshake(tmp_path, patched_macro(tmp_path, FAULTS / patch))
    caught = [failure for failure in transcript.failures if failure.case == failing_case and words in failure.message]
    print(f"{len(transcript.failures)} failures, {len(caught)} in {failing_case} with {words!r}")
    assert judge(transcript, len(frz16.transition_chain()) - 1)
    assert caught
    assert transcript.stalls == []


@pytest.mark.parametrize("patch, failing_case, wait", [
    ("frz16_done_never_falls.patch", "chain", "fack to fall"),
    ("frz16_done_held_in_reset.patch", "reset", "rdy after rst falls"),
])
def test_deadlock_fails_by_the_step_count(tmp_path, patch, wait, failing_case):
    transcript = run_handshake(tmp_path, patched_macro(tmp_path, FAULTS / patch))
    print(transcript.stalls)
    assert judge(transcript, len(frz16.transition_chain()) - 1)
    assert [(stall.case, stall.cycle, stall.wait) for stall in transcript.stalls] == [(failing_case, 1, wait)]
    assert transcript.stalls[0].steps > 0
    assert transcript.summary["cycles"] == 0


# transcript reader and judge

PASS_LOG = "frz16_handshake_pass.log"
SUMMARY_LINE = "SUMMARY cycles=243 chain_cycles=240 checks=498 failures=0 stalls=0 time=1547.994"
FAIL_LINE = "FAIL case=chain cycle=7 time=40.125 y = 0110 after a = 3 and b = 2, expected 0110"
STALL_LINE = "STALL case=chain cycle=7 time=60.125 steps=20000 wait=fack to fall"


def edited(old, new):
    text = case(PASS_LOG)
    assert old in text
    return text.replace(old, new)


def test_transcript_of_a_passing_run_is_read():
    transcript = read_transcript(case(PASS_LOG))
    print(transcript.summary)
    assert transcript.cases == list(CASE_ORDER)
    assert transcript.summary == {"cycles": 243, "chain_cycles": 240, "checks": 498, "failures": 0, "stalls": 0,
                                  "time": 1547.994}
    assert judge(transcript, 240) == []


@pytest.mark.parametrize("line", [
    "VCD info: dumpfile frz16.vcd opened for output.",
    "ERROR: tests/frz16_handshake.v:203: $readmemh: Unable to open chain.hex for reading.",
    "CASE name=chain",
    "FAIL case=chain cycle=7 time=40.125",
    "PROGRESS cycles=40 of=240 time=258.707",
    "",
])
def test_unknown_or_garbled_line_is_refused(line):
    with pytest.raises(HandshakeError, match="not a testbench line"):
        read_transcript(edited("CASE name=abort", f"{line}\nCASE name=abort"))


def test_garbled_summary_is_refused():
    with pytest.raises(HandshakeError, match="not a testbench line"):
        read_transcript(edited(SUMMARY_LINE, "SUMMARY cycles=243 chain_cycles=240 checks=498"))


def test_missing_summary_is_refused():
    with pytest.raises(HandshakeError, match="no summary"):
        read_transcript(edited(f"{SUMMARY_LINE}\n", ""))


@pytest.mark.parametrize("line", [SUMMARY_LINE, "CASE name=abort time=1600.000"])
def test_line_after_the_summary_is_refused(line):
    with pytest.raises(HandshakeError, match="follows the summary"):
        read_transcript(edited(SUMMARY_LINE, f"{SUMMARY_LINE}\n{line}"))


@pytest.mark.parametrize("line, summary, message", [
    (FAIL_LINE, SUMMARY_LINE, "0 failures against 1 printed"),
    ("", SUMMARY_LINE.replace("failures=0", "failures=1"), "1 failures against 0 printed"),
    (STALL_LINE, SUMMARY_LINE, "0 stalls against 1 printed"),
    ("", SUMMARY_LINE.replace("stalls=0", "stalls=1"), "1 stalls against 0 printed"),
])
def test_summary_that_disagrees_with_the_lines_is_refused(line, summary, message):
    with pytest.raises(HandshakeError, match=message):
        read_transcript(edited(SUMMARY_LINE, "\n".join(filter(None, [line, summary]))))


def test_failure_line_fails_the_run():
    transcript = read_transcript(edited(SUMMARY_LINE, f"{FAIL_LINE}\n{SUMMARY_LINE.replace('failures=0', 'failures=1')}"))
    assert transcript.failures == [Failure("chain", 7, 40.125, "y = 0110 after a = 3 and b = 2, expected 0110")]
    assert judge(transcript, 240) == ["chain cycle 7 at 40.125 ns: y = 0110 after a = 3 and b = 2, expected 0110"]


def test_stall_fails_the_run():
    transcript = read_transcript(edited(SUMMARY_LINE, f"{STALL_LINE}\n{SUMMARY_LINE.replace('stalls=0', 'stalls=1')}"))
    assert judge(transcript, 240) == ["chain cycle 7 at 60.125 ns stalled after 20000 steps waiting for fack to fall"]


@pytest.mark.parametrize("field_name, value, message", [
    ("cycles", 242, "242 cycles, expected 243"),
    ("cycles", 244, "244 cycles, expected 243"),
    ("chain_cycles", 239, "239 chain cycles, expected 240"),
    ("chain_cycles", 241, "241 chain cycles, expected 240"),
    ("checks", 497, "497 checks, expected 498"),
    ("checks", 499, "499 checks, expected 498"),
])
def test_count_just_off_fails_the_run(field_name, value, message):
    transcript = read_transcript(case(PASS_LOG))
    transcript.summary[field_name] = value
    assert judge(transcript, 240) == [message]


@pytest.mark.parametrize("cases", [CASE_ORDER[:-1], CASE_ORDER[1:], CASE_ORDER[:2] + CASE_ORDER[3:2:-1] + CASE_ORDER[4:]])
def test_missing_or_reordered_case_fails_the_run(cases):
    transcript = read_transcript(case(PASS_LOG))
    transcript.cases = list(cases)
    assert judge(transcript, 240) == [f"cases {', '.join(cases)}, expected {', '.join(CASE_ORDER)}"]


# tools and inputs

@pytest.mark.parametrize("value", [16, -1, "3", 2.0])
def test_chain_value_outside_a_and_b_is_refused(tmp_path, value):
    with pytest.raises(HandshakeError, match="not a value of a and b"):
        write_chain(tmp_path / "chain.hex", [0, value, 0])


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandshakeError, match="iverilog is not on the PATH"):
        run_handshake(tmp_path)


def test_missing_vvp_fails(tmp_path, monkeypatch):
    # keep iverilog alone on the PATH, so the build passes and the run cannot start
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(tool("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(HandshakeError, match="vvp is not on the PATH"):
        run_handshake(tmp_path)


@pytest.mark.parametrize("text", ["", "module bf33_frz16 (a, b);\n  input [1:0] a\nendmodule\n"])
def test_garbled_macro_fails_the_build(tmp_path, text):
    macro = tmp_path / "bf33_frz16.v"
    macro.write_text(text)
    with pytest.raises(HandshakeError, match="iverilog exited with"):
        run_handshake(tmp_path, macro)


def test_missing_macro_fails_the_build(tmp_path):
    with pytest.raises(HandshakeError, match="iverilog exited with"):
        run_handshake(tmp_path, tmp_path / "bf33_frz16.v")


def test_crash_of_vvp_fails(tmp_path, monkeypatch):
    fake_tool(tmp_path / "bin", "vvp", 'echo "CASE name=reset time=0.000"\nkill -SEGV $$')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{Path(tool('iverilog')).parent}")
    with pytest.raises(HandshakeError, match="vvp exited with -11"):
        run_handshake(tmp_path)


def test_run_that_stops_without_a_summary_fails(tmp_path, monkeypatch):
    fake_tool(tmp_path / "bin", "vvp", 'echo "CASE name=reset time=0.000"')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{Path(tool('iverilog')).parent}")
    with pytest.raises(HandshakeError, match="no summary"):
        run_handshake(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("0\nf\nqq\n3\n", "Invalid input character"),
    ("0\nf\n", "Not enough words"),
])
def test_garbled_or_short_chain_file_fails(tmp_path, text, message):
    chain_file = tmp_path / "chain.hex"
    chain_file.write_text(text)
    output = simulate(build(tmp_path, MACRO), chain_file, 4)
    assert message in output
    with pytest.raises(HandshakeError, match="not a testbench line"):
        read_transcript(output)


def test_missing_chain_file_fails(tmp_path):
    output = simulate(build(tmp_path, MACRO), tmp_path / "chain.hex", 4)
    transcript_lines = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert len(transcript_lines) == 4
    with pytest.raises(HandshakeError, match="not a testbench line"):
        read_transcript(output)
