"""A stand-in for ngspice, for the process tests (tests/test_kill.py).  The test copies this text into a bin
folder of its own as `ngspice`, under a first line `#!<the test's Python>`, and puts that folder first on
PATH for the run it holds; the kernel names the process after the file, so /proc shows it as `ngspice`.

Started with any arguments, it writes `started-PID` into the folder named by HRT_STANDIN_MARKS.  It reads
its input (the pipe of a kept session, sim.Session): to the first `echo TEXT` line (the session's load
marker) it answers TEXT, as ngspice would once the deck has loaded; at the next line (the job's worker
thread has sent a run, so the job is past starting this round's sessions) it writes `running-PID`.  It
never answers a run and never ends on its own: it blocks until it is killed, so the job that started it
cannot finish, however fast the machine."""
import os
import signal
import sys

MARKS = os.environ["HRT_STANDIN_MARKS"]


def mark(name: str) -> None:
    """MARKS/name-PID, holding the working folder and the arguments (written whole, then renamed)."""
    tmp = os.path.join(MARKS, f".{name}-{os.getpid()}")
    with open(tmp, "w") as fh:
        fh.write(f"{os.getcwd()}\n{' '.join(sys.argv[1:])}\n")
    os.replace(tmp, os.path.join(MARKS, f"{name}-{os.getpid()}"))


mark("started")
answered = False
while True:
    line = sys.stdin.readline()
    if not line:                            # end of input (or no pipe): nothing more to read
        break
    if not answered and line.startswith("echo "):
        print(line[len("echo "):].strip(), flush=True)
        answered = True
    elif answered:
        mark("running")
        break
while True:
    signal.pause()                          # until killed
