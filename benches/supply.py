"""Supply bench: VDDA of the whole front end plus VDDD of the logic as standard cells, calibrating."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from lortherm import pwm

from . import frontend

SAMPLES = [k * 1e-6 + 0.4e-6 for k in range(6)]
FLOPS = ["sync0", "reset_n"] + [f"count{bit}" for bit in range(6)]
PROBES = ["done", "sync0", "reset_n"] + [f"count{bit}" for bit in range(6)]

RTL_BENCH = """`timescale 1ns / 1ps

module tb_supply_count;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'b0;
  logic p, done, pre;
  logic [5:0] trim;

  lortherm_logic dut (.*);

  initial begin
    #500 clk = 1'b1;
    forever #500 clk = ~clk;
  end

  // a falling edge at 1 ns resets the flops, as the operating point does on transistors
  initial begin
    #1 rst_n = 1'b0;
    #999 rst_n = 1'b1;
  end

  initial begin
    #400;
    for (int k = 0; k < {count}; k++) begin
      $display("sample %0d %b %b %0d", k, dut.sar.reset_sync[0], dut.sar.reset_sync[1], dut.sar.count);
      #1000;
    end
    $finish;
  end
endmodule
"""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rtl_sources():
    """The RTL files of the logic, as mk/logic.mk lists them."""
    text = (frontend.ROOT / "mk/logic.mk").read_text()
    match = re.search(r"(?m)^LOGIC_RTL\s*:=\s*(.+)$", text)
    if not match:
        raise ValueError("mk/logic.mk has no LOGIC_RTL line")
    return [frontend.ROOT / name for name in match[1].split()]


def parse_rtl(text, count):
    """Reset synchroniser and settle counter per sample, from the Icarus bench's lines."""
    states = {}
    for k, sync0, reset_n, value in re.findall(r"(?m)^sample (\d+) ([01xz]) ([01xz]) (\d+|x+)$", text):
        if "x" in sync0 + reset_n + value or "z" in sync0 + reset_n:
            raise ValueError(f"sample {k}: unknown state in the RTL ({sync0} {reset_n} {value})")
        states[int(k)] = (int(sync0), int(reset_n), int(value))
    if sorted(states) != list(range(count)):
        raise ValueError(f"the RTL bench printed {len(states)} of {count} samples")
    return [states[k] for k in range(count)]


def rtl_states(folder, count=len(SAMPLES)):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb_supply_count.sv").write_text(RTL_BENCH.replace("{count}", str(count)))
    build = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "-s", "tb_supply_count",
                            *map(str, rtl_sources()), "tb_supply_count.sv"],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise ValueError(f"iverilog failed: {build.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode:
        raise ValueError(f"vvp failed: {done.stderr.strip()[:300]}")
    return parse_rtl(done.stdout, count)


def transistor_states(data, times, threshold):
    """Reset synchroniser and settle counter read from the flip-flop outputs at each sample time."""
    states = []
    for when in times:
        if not data["time"][0] <= when <= data["time"][-1]:
            raise ValueError(f"sample at {when * 1e6:.2f} us lies outside the run")
        bits = {name: int(np.interp(when, data["time"], data[name]) > threshold) for name in FLOPS}
        count = sum(bits[f"count{bit}"] << bit for bit in range(6))
        states.append((bits["sync0"], bits["reset_n"], count))
    return states


def mismatches(transistors, rtl):
    if len(transistors) != len(rtl):
        raise ValueError(f"{len(transistors)} transistor samples against {len(rtl)} RTL samples")
    return [k for k, (a, b) in enumerate(zip(transistors, rtl)) if a != b]


def total(analog, logic):
    """Supply figures in uA: VDDA of the whole front end in each mode and the logic's VDDD."""
    for name, values in (("idda_cal_ua", analog), ("idda_pwm_ua", analog), ("idd_logic_cal_ua", logic)):
        if name not in values:
            raise ValueError(f"the run printed no {name}")
        if not values[name] > 0:
            raise ValueError(f"{name} = {values[name]:g} must be positive")
    return {"idda_cal_ua": analog["idda_cal_ua"], "idda_pwm_ua": analog["idda_pwm_ua"],
            "idd_logic_cal_ua": logic["idd_logic_cal_ua"],
            "idd_ua": analog["idda_cal_ua"] + logic["idd_logic_cal_ua"]}


def logic_run(folder):
    text = frontend.body(frontend.ROOT / "benches/supply.sp").replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    deck = f"* supply, logic alone\n{frontend.header()}{text}"
    values = frontend.run(deck, folder, "logic", minutes=20)
    data = pwm.read_wrdata(Path(folder) / "logic.dat", PROBES)
    return values, data


FRONT_END_RUN = frontend.run_length(525)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/supply"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))

    # The analog figures go out first, so a logic run that fails still leaves them in the log.
    # Calibration is over by 326 us, so 525 us serve, and idda_pwm covers 400 to 525 us.
    start = cpu_seconds()
    analog = frontend.whole_front_end(temp, folder / "front_end", replace=FRONT_END_RUN)
    print(f"front_end_cpu_s = {cpu_seconds() - start:.1f}")
    for name in ("idda_cal_ua", "idda_pwm_ua"):
        print(f"{name} = {analog[name]:.4f}")

    start = cpu_seconds()
    logic, data = logic_run(folder / "logic")
    print(f"logic_cpu_s = {cpu_seconds() - start:.1f}")
    if np.any(data["done"] > vddd / 2):
        raise ValueError("done rose in the logic run, which must stay in calibration")

    transistors = transistor_states(data, SAMPLES, vddd / 2)
    rtl = rtl_states(folder / "rtl")
    print(f"logic_count = {transistors[-1][2]}")
    print(f"rtl_count = {rtl[-1][2]}")
    print(f"count_samples = {len(SAMPLES)}")
    wrong = mismatches(transistors, rtl)
    if wrong:
        for k in wrong:
            print(f"at {SAMPLES[k] * 1e6:.1f} us: transistors {transistors[k]}, RTL {rtl[k]}")
        raise ValueError(f"the logic on transistors differs from the RTL at {len(wrong)} of {len(SAMPLES)} samples")

    figures = total(analog, logic)
    for name in ("idd_logic_cal_ua", "idd_ua"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "supply")
