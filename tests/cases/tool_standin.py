"""A stand-in for Magic or Netgen, for the process tests of extraction (tests/reliability/layout.py, run from tests/test_reliability.py).
The test copies this text into a bin folder of its own as `magic` or `netgen`, under a first line
`#!<the test's Python>`, and puts that folder first on PATH for the job it holds; the kernel names the
process after the file, so /proc shows it as `magic` or `netgen`.

Started with any arguments, it writes `started-PID` (holding its working folder and its arguments) into
the folder named by HRT_STANDIN_MARKS, and then blocks until it is killed: it never writes a netlist or
a report, so the job that started it cannot go past it, however fast the machine."""
import os
import signal
import sys

MARKS = os.environ["HRT_STANDIN_MARKS"]

tmp = os.path.join(MARKS, f".started-{os.getpid()}")
with open(tmp, "w") as fh:
    fh.write(f"{os.getcwd()}\n{' '.join(sys.argv[1:])}\n")
os.replace(tmp, os.path.join(MARKS, f"started-{os.getpid()}"))
while True:
    signal.pause()                          # until killed
