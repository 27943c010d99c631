import math
import os
import sys
from pathlib import Path

import numpy as np

F_TONE = 2.15e9
AMPLITUDE = 6.324555e-3

mode = os.environ.get("STANDIN_MODE", "good")
with open("standin.pids", "a") as pids:
    pids.write(f"{os.getpid()}\n")


def gain_db(code: int) -> float:
    return 9.1 + 0.5 * code  # 13 dB falls between codes 7 and 8


def write_trace(path: str, code: int, stop: float):
    time = np.arange(0.0, stop + 1e-15, 5e-12)
    phase = 2 * math.pi * F_TONE * time
    source = AMPLITUDE * np.sin(phase)
    output = 0.5 * AMPLITUDE * 10 ** (gain_db(code) / 20) * np.sin(phase - 1.0)
    lines = [f" {'time':<15s} {'v(gen1)':<15s} {'v(p2)':<15s}"]
    lines += [f" {t: .8e} {s: .8e} {o: .8e} " for t, s, o in zip(time, source, output)]
    if mode == "garbled":
        lines[len(lines) // 2] = " 5.00000000e-09  garbled"
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LOOP
code, stop, runs = 4, 0.0, 0
prompt = 100
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    print(f"ngspice {prompt} -> {line.strip()}", flush=True)
    prompt += 1

    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "alterparam":
        code = int(words[-1])
    elif words[0] == "tran":
        runs += 1
        stop = float(words[2])
        if mode == "dies" and runs == 2:
            sys.exit(3)
        if mode == "flood":
            while True:
                print("Warning: step too small", flush=True)
        print("No. of Data Rows : 2001", flush=True)
    elif words[0] == "wrdata" and mode != "missing":
        write_trace(words[1], code, stop)
    elif words[0] == "quit":
        break
