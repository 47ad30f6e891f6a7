import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script(tmp_path, name, body):
    path = tmp_path / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return str(path)


def gate(tmp_path, *command, options=(), cwd=ROOT, timeout=60):
    log = tmp_path / "logs" / "gate.log"
    if "--log" not in options:
        options = ("--log", str(log), *options)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "itasc.gate", *options, "--", *command],
                            cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    lines = result.stdout.splitlines()
    return result.returncode, lines, log


def reason(lines):
    assert lines, "gate printed nothing"
    return lines[-1]


# Passing verdicts

def test_pass_with_trailing_blank_lines(tmp_path):
    command = script(tmp_path, "pass.sh", "echo checking\necho 'SIGNOFF PASS'\necho\necho '   '\n")
    code, lines, log = gate(tmp_path, command)
    assert code == 0
    assert reason(lines).startswith("gate: PASS")
    assert "SIGNOFF PASS" in reason(lines)
    assert "checking" in lines
    text = log.read_text()
    assert "checking" in text and "SIGNOFF PASS" in text and "gate: PASS" in text


def test_open_passes(tmp_path):
    command = script(tmp_path, "open.sh", "echo 'SIGNOFF OPEN: 2 items pending'\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 0
    assert reason(lines).startswith("gate: PASS: SIGNOFF OPEN")


def test_verdict_on_stderr_counts(tmp_path):
    command = script(tmp_path, "stderr.sh", "echo progress\necho 'SIGNOFF PASS' >&2\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 0
    assert reason(lines).startswith("gate: PASS")


def test_arguments_reach_command(tmp_path):
    command = script(tmp_path, "args.sh", 'echo "got $1 $2"\necho "SIGNOFF $3"\n')
    code, lines, _ = gate(tmp_path, command, "run", "signoff/itasc.toml", "PASS")
    assert code == 0
    assert "got run signoff/itasc.toml" in lines


def test_finishes_inside_limit(tmp_path):
    command = script(tmp_path, "quick.sh", "sleep 0.5\necho 'SIGNOFF PASS'\n")
    code, lines, _ = gate(tmp_path, command, options=("--timeout-minutes", "0.05"))
    assert code == 0
    assert reason(lines).startswith("gate: PASS")


def test_output_streams_before_exit(tmp_path):
    command = script(tmp_path, "slow.sh", "echo first\nsleep 3\necho 'SIGNOFF PASS'\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    log = tmp_path / "gate.log"
    with subprocess.Popen([sys.executable, "-m", "itasc.gate", "--log", str(log), "--", command],
                          cwd=ROOT, env=env, stdout=subprocess.PIPE, text=True) as proc:
        seen = [proc.stdout.readline(), proc.stdout.readline()]
        assert seen[1] == "first\n"
        assert proc.poll() is None
        rest = proc.stdout.read().splitlines()
    assert proc.returncode == 0
    assert rest[-1].startswith("gate: PASS")


def test_default_log_path(tmp_path):
    command = script(tmp_path, "pass.sh", "echo 'SIGNOFF PASS'\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "itasc.gate", "--", command],
                            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert "SIGNOFF PASS" in (tmp_path / "build" / "signoff" / "gate.log").read_text()


# Command that never ran or was killed

def test_absent_command(tmp_path):
    code, lines, _ = gate(tmp_path, str(tmp_path / "no-such-tool"))
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: command not found")


def test_not_executable(tmp_path):
    path = tmp_path / "plain.sh"
    path.write_text("#!/bin/sh\necho 'SIGNOFF PASS'\n")
    path.chmod(0o644)
    code, lines, _ = gate(tmp_path, str(path))
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: command not executable")


def test_sigterm(tmp_path):
    command = script(tmp_path, "term.sh", "echo 'SIGNOFF PASS'\nkill -TERM $$\nsleep 5\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: killed by SIGTERM")


def test_sigkill(tmp_path):
    command = script(tmp_path, "kill.sh", "echo working\nkill -KILL $$\nsleep 5\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: killed by SIGKILL")


def gone(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError):
        return True
    return state == "Z"


def test_timeout_kills_group(tmp_path):
    pidfile = tmp_path / "helper.pid"
    command = script(tmp_path, "hang.sh", f"echo started\nsleep 60 &\necho $! > {pidfile}\nsleep 60\n")
    started = time.monotonic()
    code, lines, _ = gate(tmp_path, command, options=("--timeout-minutes", "0.02"))
    elapsed = time.monotonic() - started
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: timed out after 0.02 min")
    assert elapsed < 30
    helper = int(pidfile.read_text())
    deadline = time.monotonic() + 5
    while not gone(helper) and time.monotonic() < deadline:
        time.sleep(0.1)
    assert gone(helper)


# Exit status and verdict line

def test_partial_fails(tmp_path):
    command = script(tmp_path, "partial.sh", "echo 'SIGNOFF PARTIAL: --only left checks out'\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: verdict is not PASS or OPEN")
    assert "SIGNOFF PARTIAL" in reason(lines)


def test_fail_verdict_exit_1(tmp_path):
    command = script(tmp_path, "fail.sh", "echo 'SIGNOFF FAIL'\nexit 1\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: exited with status 1")
    assert "SIGNOFF FAIL" in reason(lines)


def test_fail_verdict_exit_0(tmp_path):
    command = script(tmp_path, "fail0.sh", "echo 'SIGNOFF FAIL'\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: verdict is not PASS or OPEN")


def test_error_verdict(tmp_path):
    command = script(tmp_path, "error.sh", "echo 'SIGNOFF ERROR: unknown key'\nexit 2\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: exited with status 2")
    assert "SIGNOFF ERROR" in reason(lines)


def test_open_then_exit_1(tmp_path):
    command = script(tmp_path, "open1.sh", "echo 'SIGNOFF OPEN'\nexit 1\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: exited with status 1")


def test_traceback_without_verdict(tmp_path):
    body = ("echo 'SIGNOFF PASS'\n"
            "echo 'Traceback (most recent call last):'\n"
            "echo '  File \"signoff.py\", line 1, in <module>'\n"
            "echo 'KeyError: corner'\n")
    command = script(tmp_path, "crash.sh", body)
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: traceback and no SIGNOFF verdict")
    assert "KeyError: corner" in reason(lines)


def test_no_verdict(tmp_path):
    command = script(tmp_path, "chatter.sh", "echo 'all checks done'\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: no SIGNOFF verdict on the last line")


def test_no_output(tmp_path):
    command = script(tmp_path, "silent.sh", "exit 0\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines) == "gate: FAIL: no output"


def test_blank_output_only(tmp_path):
    command = script(tmp_path, "blank.sh", "echo\necho '  '\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines) == "gate: FAIL: no output"


# Lines just past a passing verdict

@pytest.mark.parametrize("last", [
    "SIGNOFF PASSED",
    "SIGNOFF OPENING",
    "signoff pass",
    " SIGNOFF PASS",
    "SIGNOFF  PASS",
    "SIGNOFF",
    "XSIGNOFF PASS",
])
def test_near_verdicts_fail(tmp_path, last):
    command = script(tmp_path, "near.sh", f"echo '{last}'\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL")


def test_verdict_not_last(tmp_path):
    command = script(tmp_path, "late.sh", "echo 'SIGNOFF PASS'\necho 'cleanup done'\n")
    code, lines, _ = gate(tmp_path, command)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: no SIGNOFF verdict on the last line")


# Garbled gate options

@pytest.mark.parametrize("options", [
    ("--timeout-minutes", "0"),
    ("--timeout-minutes", "-1"),
    ("--timeout-minutes", "abc"),
    ("--timeout-minutes", "nan"),
    ("--timeout-minutes", "inf"),
    ("--timeout-minutes",),
    ("--no-such-option",),
])
def test_bad_options(tmp_path, options):
    command = script(tmp_path, "pass.sh", "echo 'SIGNOFF PASS'\n")
    code, lines, _ = gate(tmp_path, command, options=options)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: usage")


def test_missing_separator(tmp_path):
    command = script(tmp_path, "pass.sh", "echo 'SIGNOFF PASS'\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "itasc.gate", command],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("gate: FAIL: usage")


def test_missing_command(tmp_path):
    code, lines, _ = gate(tmp_path)
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: usage")


def test_log_cannot_be_written(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    command = script(tmp_path, "pass.sh", "echo 'SIGNOFF PASS'\n")
    code, lines, _ = gate(tmp_path, command, options=("--log", str(blocker / "gate.log")))
    assert code == 1
    assert reason(lines).startswith("gate: FAIL: cannot open log")
