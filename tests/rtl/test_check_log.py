#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_check_log.py   tests of the converter_seq log reader
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "..", "benches", "dcosim_smoke", "check_log.py")

GOOD = """mode name=converter cal_cycles=91
trim t_ns=207.550 cycle=0 os=32 ml=16 hm=16
trim t_ns=520.050 cycle=5 os=16 ml=16 hm=16
trim t_ns=5895.111 cycle=91 os=21 ml=19 hm=16
sample t_ns=5895.111 cycle=91 conv=1 hold=0 os=21 ml=19 hm=16
cal_done t_ns=5895.111 cycle=91 os=21 ml=19 hm=16 ml1=9 ml2=28 hm1=15 hm2=16 error=0
dout t_ns=6832.638 cycle=106 conv=1 code=682
sample t_ns=6895.115 cycle=107 conv=2 hold=1 os=21 ml=19 hm=16
hold t_ns=7207.628 cycle=112 conv=2 code=0
hold t_ns=7395.150 cycle=115 conv=2 code=3
hold t_ns=7582.646 cycle=118 conv=2 code=4
sample t_ns=7770.150 cycle=121 conv=3 hold=1 os=21 ml=16 hm=16
hold t_ns=8082.650 cycle=126 conv=3 code=0
"""

passed = 0
failed = 0


def check(name, ok, detail=""):
    global passed, failed
    if ok:
        passed += 1
        print(f"pass  {name}")
    else:
        failed += 1
        print(f"FAIL  {name}  {detail}")


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "converter_seq.log")
        if text is not None:
            with open(path, "w", encoding="ascii") as handle:
                handle.write(text)
        result = subprocess.run([sys.executable, SCRIPT, path],
                                capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return result.returncode, figures


status, figures = run(GOOD)
expected = {"cal_cycle": "91", "code_os": "21", "code_ml": "19", "code_hm": "16",
            "run_ml1": "9", "run_ml2": "28", "run_hm1": "15", "run_hm2": "16",
            "cal_error": "0", "dout_count": "1", "dout_first": "682",
            "dout_first_cycle": "106", "hold_steps": "3", "hold_spacing": "3"}
check("log_known_answer", status == 0 and all(figures.get(k) == v for k, v in expected.items()),
      f"status={status} {figures}")

status, _ = run(None)
check("log_missing_fails", status != 0, f"status={status}")

status, _ = run(GOOD.replace("code=682", "code=6x2"))
check("log_garbled_number_fails", status != 0, f"status={status}")

status, _ = run(GOOD + "dout t_ns=1.0 cycle=1\n")
check("log_short_line_fails", status != 0, f"status={status}")

status, _ = run(GOOD.replace("cal_done", "cal_dome"))
check("log_without_cal_done_fails", status != 0, f"status={status}")

status, _ = run(GOOD.replace("cycle=5 os=16", "cycle=5 os=16 code=3"))
check("log_trim_extra_field_fails", status != 0, f"status={status}")

status, figures = run(GOOD.replace("cycle=118", "cycle=119"))
check("log_uneven_hold_spacing", status == 0 and "hold_spacing" not in figures, f"{figures}")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
