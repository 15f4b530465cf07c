"""A stand-in for ngspice that fails in set ways and otherwise hands over to the real ngspice, for
tests/reliability/sim.py (run from tests/test_reliability.py).  The test writes a small shell script `ngspice` into a bin folder of its
own that sets the variables below and runs this file with the test's Python; that folder goes first on
PATH.

Every start adds one to the count in the file HRT_FLAKY_COUNTER (under an flock, so that starts at the
same moment each get their own number); n is this start's number, from 1.

- HRT_FLAKY_FAIL_STARTS=N: starts 1 to N print HRT_FLAKY_MESSAGE (with {n} replaced by n) and exit
  with HRT_FLAKY_RC (1 unless set), without reading their input or starting ngspice.
- HRT_FLAKY_FAIL_WORD=WORD: a start whose deck holds WORD does the same, whatever its number.  The deck
  is the file a kept session sources (`ngspice -p`: the first `source FILE` line of the input) or the
  batch deck (`ngspice -b ... DECK`: the last argument).
- HRT_FLAKY_KILL_FIRST_TRAN=1: on start 1 (`ngspice -p`), at the first input line that starts with
  `tran`, the real ngspice is killed before it gets that line, and this process exits with code 9.
- HRT_FLAKY_BEFORE_TMAX=T and HRT_FLAKY_INJECT=LINE (`ngspice -p`): LINE is sent to the real ngspice
  before every `tran` line whose fourth argument (the largest step) is written T.

Otherwise the real ngspice (HRT_FLAKY_REAL) runs with the same arguments: a batch start is replaced by
it (exec); a session start passes its input on line by line (its output goes straight to this
process's own) and exits as soon as the real ngspice has ended, with its exit code (128 + the signal
when a signal ended it), so that the reader of its output sees the end as it would with ngspice."""
import fcntl
import os
import subprocess
import sys
import threading

REAL = os.environ["HRT_FLAKY_REAL"]
ARGS = sys.argv[1:]


def next_start() -> int:
    with open(os.environ["HRT_FLAKY_COUNTER"], "a+") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        fh.seek(0)
        n = int(fh.read().strip() or "0") + 1
        fh.seek(0)
        fh.truncate()
        fh.write(f"{n}\n")
        fh.flush()
    return n


def refuse(n: int) -> None:
    msg = os.environ.get("HRT_FLAKY_MESSAGE", "ngspice stand-in: start {n} refused")
    print(msg.replace("{n}", str(n)), flush=True)
    sys.exit(int(os.environ.get("HRT_FLAKY_RC", "1")))


def holds_word(deck: str) -> bool:
    word = os.environ.get("HRT_FLAKY_FAIL_WORD")
    if not word:
        return False
    with open(deck, errors="replace") as fh:
        return word in fh.read()


n = next_start()
if n <= int(os.environ.get("HRT_FLAKY_FAIL_STARTS", "0")):
    refuse(n)

if "-p" not in ARGS:                                # batch: ngspice -b -o LOG DECK
    if ARGS and holds_word(ARGS[-1]):
        refuse(n)
    os.execv(REAL, [REAL] + ARGS)

# a kept session: read up to its `source FILE` line, then hand over to the real ngspice
held = []
while True:
    line = sys.stdin.readline()
    if not line:
        break
    held.append(line)
    if line.startswith("source "):
        if holds_word(line.split(None, 1)[1].strip()):
            refuse(n)
        break

kill_tran = n == 1 and os.environ.get("HRT_FLAKY_KILL_FIRST_TRAN") == "1"
before_tmax = os.environ.get("HRT_FLAKY_BEFORE_TMAX")
inject = os.environ.get("HRT_FLAKY_INJECT", "")
child = subprocess.Popen([REAL] + ARGS, stdin=subprocess.PIPE, text=True, bufsize=1)
killed = threading.Event()


def follow() -> None:
    """End this process when the real ngspice ends (its input may still be open)."""
    rc = child.wait()
    os._exit(9 if killed.is_set() else (rc if rc >= 0 else 128 - rc))


threading.Thread(target=follow, daemon=True).start()


def forward(line: str) -> None:
    if line.startswith("tran"):
        if kill_tran:
            killed.set()
            child.kill()
            threading.Event().wait()                # follow() ends the process
        parts = line.split()
        if before_tmax is not None and len(parts) >= 5 and parts[4] == before_tmax:
            child.stdin.write(inject + "\n")
    child.stdin.write(line)
    child.stdin.flush()


try:
    for line in held:
        forward(line)
    while True:
        line = sys.stdin.readline()
        if not line:
            break
        forward(line)
    child.stdin.close()
except BrokenPipeError:                             # the real ngspice has ended (e.g. after `quit`)
    pass
threading.Event().wait()                            # follow() ends the process
