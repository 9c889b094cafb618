# ------------------------------------------------------------------------------
# seqlog.py   converter_seq log reader and its dry run
# ------------------------------------------------------------------------------
import pathlib
import re
import subprocess
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD_NS = 62.5
RESET_NS = 100.0
TOLERANCE_NS = 2.0
LINE = re.compile(r"^(\w+)((?:\s+\w+=\S+)+)\s*$")


@dataclass
class Calibration:
    t_ns: float
    cycles: int
    trim_os: int
    trim_ml: int
    trim_hm: int
    runs: dict
    error: int


@dataclass
class Trim:
    t_ns: float
    cycle: int
    trim_os: int
    trim_ml: int
    trim_hm: int


@dataclass
class Log:
    mode: str = ""
    cal_cycles_planned: int = -1
    calibrations: list = field(default_factory=list)
    trims: list = field(default_factory=list)        # Trim at cycle 0 and at each change
    samples: list = field(default_factory=list)      # (conversion, t_ns)
    holds: dict = field(default_factory=dict)        # conversion -> [(code, t_ns)]
    douts: dict = field(default_factory=dict)        # conversion -> (code, t_ns)

    # the first calibration, from power-up
    @property
    def cal_done_ns(self):
        return self.calibrations[0].t_ns

    @property
    def cal_cycles(self):
        return self.calibrations[0].cycles

    @property
    def trim_os(self):
        return self.calibrations[0].trim_os

    @property
    def trim_ml(self):
        return self.calibrations[0].trim_ml

    @property
    def trim_hm(self):
        return self.calibrations[0].trim_hm

    @property
    def cal_error(self):
        return self.calibrations[0].error

    @property
    def first_trims(self):
        """Trim records of the calibration from power-up, up to its cal_done."""
        starts = [index for index, item in enumerate(self.trims) if item.cycle == 0]
        end = starts[1] if len(starts) > 1 else len(self.trims)
        return [item for item in self.trims[:end] if item.t_ns <= self.cal_done_ns]

    @property
    def hold_blocks(self):
        return [self.holds[number] for number in sorted(self.holds)]

    @property
    def normal(self):
        """Conversions after calibration that are not holds, in order, with a result."""
        return [number for number, _ in self.samples if number not in self.holds and number in self.douts]

    @property
    def after_holds(self):
        last_hold = max(self.holds) if self.holds else 0
        return [number for number in self.normal if number > last_hold]

    def start_ns(self, number):
        return dict(self.samples)[number]


def read(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise RuntimeError(f"no controller log at {path}")
    log = Log()
    for index, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        match = LINE.match(text)
        if not match:
            raise RuntimeError(f"{path}:{index}: cannot read '{text}'")
        kind = match.group(1)
        fields = dict(item.split("=", 1) for item in match.group(2).split())
        if kind == "mode":
            log.mode = fields["name"]
            log.cal_cycles_planned = int(fields["cal_cycles"])
        elif kind == "cal_done":
            log.calibrations.append(Calibration(
                float(fields["t_ns"]), int(fields["cycle"]), int(fields["os"]), int(fields["ml"]),
                int(fields["hm"]), {key: int(fields[key]) for key in ("ml1", "ml2", "hm1", "hm2")},
                int(fields["error"])))
        elif kind == "trim":
            log.trims.append(Trim(float(fields["t_ns"]), int(fields["cycle"]), int(fields["os"]),
                                  int(fields["ml"]), int(fields["hm"])))
        elif kind == "sample":
            log.samples.append((int(fields["conv"]), float(fields["t_ns"])))
        elif kind == "hold":
            log.holds.setdefault(int(fields["conv"]), []).append((int(fields["code"]), float(fields["t_ns"])))
        elif kind == "dout":
            log.douts[int(fields["conv"])] = (int(fields["code"]), float(fields["t_ns"]))
        else:
            raise RuntimeError(f"{path}:{index}: unknown record '{kind}'")
    if not log.calibrations:
        raise RuntimeError(f"{path}: calibration never finished")
    return log


def dry_run(work, mode, stop_ns, second_reset=None):
    """The same controller with an idle comparator and ideal edges, to plan the input."""
    work = pathlib.Path(work)
    target = work / f"dryrun_{mode}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "seq_dryrun", "-o", str(target),
                            str(ROOT / "rtl" / "sar_ctrl.sv"), str(ROOT / "benches" / "converter_seq.sv"),
                            str(ROOT / "benches" / "seq_dryrun.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("iverilog failed on the dry run:\n" + build.stdout + build.stderr)
    log_name = f"dryrun_{mode}.log"
    run = subprocess.run(["vvp", "-n", str(target), f"+mode_{mode}", f"+log+{log_name}",
                          f"+period_ns+{PERIOD_NS}", f"+reset_ns+{RESET_NS}", f"+stop_ns+{stop_ns}"]
                         + ([f"+reset2_ns+{second_reset[0]}", f"+reset2_end_ns+{second_reset[1]}"]
                            if second_reset else []),
                         cwd=work, capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise RuntimeError("dry run failed:\n" + run.stdout + run.stderr)
    return read(work / log_name)


def check_against(log, plan):
    """The transistor run must keep the planned timeline, or the input plan is void."""
    if [item.cycles for item in log.calibrations] != [item.cycles for item in plan.calibrations]:
        raise RuntimeError(f"calibrations ended at cycles {[item.cycles for item in log.calibrations]}, "
                           f"the plan {[item.cycles for item in plan.calibrations]}")
    planned = dict(plan.samples)
    for number, time_ns in log.samples:
        if number in planned and abs(planned[number] - time_ns) > TOLERANCE_NS:
            raise RuntimeError(f"conversion {number} sampled at {time_ns} ns, planned {planned[number]} ns")
    if sorted(log.holds) != sorted(number for number in plan.holds if number in dict(log.samples)):
        raise RuntimeError(f"hold conversions {sorted(log.holds)} differ from the plan {sorted(plan.holds)}")
