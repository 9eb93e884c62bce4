import os
import resource
import subprocess
from pathlib import Path


def bench_cpu_seconds(who=(resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)):
    """CPU time of this process and of every child it has waited for, from rusage, or of those named."""
    total = 0.0
    for target in who:
        usage = resource.getrusage(target)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_bench_cpu():
    print(f"bench_cpu_s = {bench_cpu_seconds():.1f}", flush=True)


def end_session(process, log, last="quit\n"):
    """Sends an interactive ngspice its last commands, keeps the rest of its output and reaps it.

    Returns the exit code, the CPU seconds and the peak memory in MB of the session.
    """
    if process.poll() is None:
        try:
            process.stdin.write(last)
            process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        for line in process.stdout:
            log.write(line)
    _, status, usage = os.wait4(process.pid, 0)
    log.close()
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def start_session(folder, deck_name):
    """An interactive ngspice on a deck in its own folder, one thread, with its log open."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = open(folder / (Path(deck_name).stem + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                               env={**os.environ, "HOME": str(folder)})
    return process, log


def exchange(process, log, lines, mark, error=RuntimeError):
    """Sends command lines to an interactive ngspice and returns its output up to the line ending in mark.

    The last command must echo mark. A session that dies or ends first raises error.
    """
    try:
        process.stdin.write("\n".join(lines) + "\n")
        process.stdin.flush()
    except (BrokenPipeError, OSError):
        raise error(f"ngspice has died (exit code {process.poll()}); see {log.name}") from None
    text = []
    while True:
        line = process.stdout.readline()
        if not line:
            process.wait()
            raise error(f"ngspice ended (exit code {process.returncode}) before {mark}; see {log.name}")
        log.write(line)
        # ngspice repeats an echo command before its output
        if line.rstrip().endswith(mark) and "echo" not in line:
            return "".join(text)
        text.append(line)
