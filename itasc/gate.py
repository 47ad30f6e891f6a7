"""Sign-off verdict gate: python -m itasc.gate [--timeout-minutes N] [--log PATH] -- COMMAND ARGS..."""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import threading

PASSING = re.compile(r"SIGNOFF (PASS|OPEN)\b")
VERDICT = re.compile(r"SIGNOFF [A-Z]+\b")
TRACEBACK = "Traceback (most recent call last):"
DRAIN_SECONDS = 10


def emit(text, log):
    data = (text + "\n").encode()
    sys.stdout.buffer.write(data)
    sys.stdout.buffer.flush()
    if log:
        log.write(data)
        log.flush()


def fail(reason, log=None):
    emit(f"gate: FAIL: {reason}", log)
    return 1


def minutes(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def parse(argv):
    if "--" not in argv:
        raise ValueError("expected -- before the command")
    split = argv.index("--")
    options, command = argv[:split], argv[split + 1:]
    if not command:
        raise ValueError("no command after --")

    parser = argparse.ArgumentParser(prog="python -m itasc.gate")
    parser.add_argument("--timeout-minutes", type=minutes, default=50.0)
    parser.add_argument("--log", default="build/signoff/gate.log")
    try:
        args = parser.parse_args(options)
    except SystemExit as exc:
        raise ValueError("bad options " + " ".join(options)) from exc
    return args, command


def pump(stream, log, seen):
    for raw in stream:
        sys.stdout.buffer.write(raw)
        sys.stdout.buffer.flush()
        log.write(raw)
        log.flush()
        line = raw.decode(errors="replace").rstrip()
        if line.strip():
            seen["last"] = line
            seen["lines"] += 1
        if line.startswith(TRACEBACK):
            seen["traceback"] = True


def kill_group(pid):
    try:
        os.killpg(pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def judge(returncode, timed_out, limit, seen):
    last = seen["last"]
    shown = f" (last line: {last})" if last else ""
    if timed_out:
        return f"timed out after {limit:g} min, process group killed{shown}"
    if returncode < 0:
        try:
            name = signal.Signals(-returncode).name
        except ValueError:
            name = f"signal {-returncode}"
        return f"killed by {name}{shown}"
    if returncode != 0:
        return f"exited with status {returncode}{shown}"
    if not seen["lines"]:
        return "no output"
    if PASSING.match(last):
        return None
    if VERDICT.match(last):
        return f"verdict is not PASS or OPEN{shown}"
    if seen["traceback"]:
        return f"traceback and no SIGNOFF verdict{shown}"
    return f"no SIGNOFF verdict on the last line{shown}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        args, command = parse(argv)
    except ValueError as exc:
        return fail(f"usage: {exc}")

    try:
        os.makedirs(os.path.dirname(args.log) or ".", exist_ok=True)
        log = open(args.log, "wb")
    except OSError as exc:
        return fail(f"cannot open log {args.log}: {exc.strerror}")

    with log:
        emit(f"gate: running {' '.join(command)} (limit {args.timeout_minutes:g} min)", log)

        # Python tools buffer a piped stdout, which would reorder it against
        # stderr and could push the verdict off the last line.
        env = dict(os.environ, PYTHONUNBUFFERED="1")
        try:
            child = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, env=env, start_new_session=True)
        except FileNotFoundError:
            return fail(f"command not found: {command[0]}", log)
        except PermissionError:
            return fail(f"command not executable: {command[0]}", log)
        except OSError as exc:
            return fail(f"cannot run {command[0]}: {exc.strerror}", log)

        seen = {"last": "", "lines": 0, "traceback": False}
        reader = threading.Thread(target=pump, args=(child.stdout, log, seen), daemon=True)
        reader.start()

        timed_out = False
        try:
            child.wait(timeout=args.timeout_minutes * 60)
        except subprocess.TimeoutExpired:
            timed_out = True
        finally:
            # Leftover members of the group would hold the pipe open.
            kill_group(child.pid)
            child.wait()

        reader.join(DRAIN_SECONDS)
        if reader.is_alive():
            return fail("output still open after the command ended", log)

        reason = judge(child.returncode, timed_out, args.timeout_minutes, seen)
        if reason:
            return fail(reason, log)
        emit(f"gate: PASS: {seen['last']}", log)
        return 0


if __name__ == "__main__":
    sys.exit(main())
