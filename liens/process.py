import os
import signal
import subprocess


def run_logged(command, folder, log, timeout, error, name, task="", env=None):
    """Run a tool in a folder, write its output to log and return (exit status, output).

    The tool runs in a session of its own, so that a time-out kills whatever it
    started too; a child left running would hold the pipe open and stall the read.
    Failing to start and running past the time-out raise error.
    """
    try:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=env, start_new_session=True)
    except OSError as problem:
        raise error(f"{name} could not be started ({command[0]!r}): {problem.strerror}") from None
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output)
        raise error(f"{name} did not finish {task + ' ' if task else ''}within {timeout} s; see {log}") from None
    log.write_text(output)
    return process.returncode, output
