"""Run one cell's Verilog model in Icarus (iverilog -gspecify / vvp) on an input walk.

The testbench applies walk[k] at k*step_ns, samples the output at the end of each step
and logs every change of the output with its time, so a test sees both the logic and
the specify delays."""
import re
import subprocess
from pathlib import Path

from char.common import CharError, need_tool

TB = """`timescale 1ns / 1ps
module tb;
{regs}  wire {out};
  {cell} dut ({conns});
  always @({out}) $display("CHG %0d %b", $rtoi($realtime * 1000.0 + 0.5), {out});
  initial begin
{body}
    $finish;
  end
endmodule
"""


def run_model(model_v, cell, inputs, out, walk, step_ns, run_dir, sample_before_ns=1.0):
    """Returns (samples, changes): samples[k] = '0'/'1'/'x' at the end of step k,
    changes = [(time_ps, value)] of the output."""
    need_tool("iverilog")
    need_tool("vvp")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    model_v = Path(model_v).resolve()
    body = []
    for k, vec in enumerate(walk):
        body.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in zip(inputs, vec)))
        body.append(f"    #{step_ns - sample_before_ns:g} $display(\"SMP {k} %b\", {out});")
        body.append(f"    #{sample_before_ns:g};")
    tb = run_dir / "tb.v"
    tb.write_text(TB.format(cell=cell, out=out, regs=f"  reg {', '.join(inputs)};\n" if inputs else "",
                            conns=", ".join(f".{p}({p})" for p in list(inputs) + [out]),
                            body="\n".join(body)))
    exe = run_dir / "tb.vvp"
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(model_v), str(tb)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise CharError(f"{model_v}: iverilog failed for {cell}: {r.stderr.strip()[:500]}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=run_dir)
    if r.returncode != 0:
        raise CharError(f"{tb}: vvp failed for {cell}: {r.stderr.strip()[:500]}")
    samples, changes = {}, []
    for line in r.stdout.splitlines():
        m = re.match(r"SMP (\d+) (\S)", line)
        if m:
            samples[int(m.group(1))] = m.group(2)
        m = re.match(r"CHG (\d+) (\S)", line)
        if m:
            changes.append((int(m.group(1)), m.group(2)))
    if len(samples) != len(walk):
        raise CharError(f"{tb}: {len(samples)} samples for {len(walk)} steps")
    return [samples[k] for k in range(len(walk))], changes
