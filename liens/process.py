import contextlib
import os
import signal
import subprocess
import threading


class Terminated(BaseException):
    """SIGTERM arrived; raised like KeyboardInterrupt so that the same clean-up runs."""


def _terminated(number, frame):
    raise Terminated(f"signal {number}")


@contextlib.contextmanager
def terminate_as_interrupt():
    """Raise SIGTERM as Terminated inside the block, in the main thread, so that tools are ended on the way out."""
    previous = signal.signal(signal.SIGTERM, _terminated)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, previous)


def pool_worker():
    """Signal set-up of a worker process that its parent ends with SIGTERM.

    The parent alone takes SIGINT from the terminal and ends its workers with
    SIGTERM. A worker then dies by SIGTERM once run_logged has ended its tool.
    """
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def _end(process):
    """Kill the tool's process group and reap the tool."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    if process.stdout:
        process.stdout.close()
    process.wait()


def run_logged(command, folder, log, timeout, error, name, task="", env=None):
    """Run a tool in a folder, write its output to log and return (exit status, output).

    The tool runs in a session of its own, so that a time-out kills whatever it
    started too; a child left running would hold the pipe open and stall the read.
    An interrupt or SIGTERM during the run kills the tool's process group the same
    way and is raised again. Failing to start and running past the time-out raise
    error.
    """
    # Where nothing handles SIGTERM, it would end this process and leave the tool running
    # in its own session, so it is caught for the run and raised again once the tool is gone.
    own = (threading.current_thread() is threading.main_thread()
           and signal.getsignal(signal.SIGTERM) == signal.SIG_DFL)
    if own:
        signal.signal(signal.SIGTERM, _terminated)
    try:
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
        except BaseException as problem:
            _end(process)
            if own and isinstance(problem, Terminated):
                signal.signal(signal.SIGTERM, signal.SIG_DFL)
                own = False
                signal.raise_signal(signal.SIGTERM)
            raise
    finally:
        if own:
            signal.signal(signal.SIGTERM, signal.SIG_DFL)
    log.write_text(output)
    return process.returncode, output
