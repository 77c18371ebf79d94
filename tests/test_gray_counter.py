# ----------------------------------------------------------------------
# test_gray_counter.py   Split-carry Gray counter against a plain count
# ----------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COUNTER = ROOT / "rtl" / "pll_ctrl_gray_counter.sv"

# Two wraps of the 12-bit count with the enable held high, then a
# pseudo-random enable, so that the registered carry is seen both when
# it is set and when it is held across idle cycles.
STEPS = 2 * 4096 + 3000

TESTBENCH = """
`timescale 1ns / 1fs
module counter_tb #(
    parameter int WIDTH = 12,
    parameter int STEPS = 1000
);
    logic             clk    = 1'b0;
    logic             rst_n  = 1'b0;
    logic             enable = 1'b0;
    logic [WIDTH-1:0] gray;
    logic [15:0]      lfsr   = 16'hace1;

    pll_ctrl_gray_counter #(.WIDTH(WIDTH)) dut (.clk, .rst_n, .enable, .gray);

    always #1 clk = ~clk;

    initial begin
        #3 rst_n = 1'b1;
        for (int step = 0; step < STEPS; step++) begin
            @(negedge clk);
            $display("%0d %0d", enable, gray);
            lfsr   = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            enable = step < 2 * (1 << WIDTH) ? 1'b1 : lfsr[0];
        end
        $finish;
    end
endmodule
"""


def simulate(folder, width):
    """(enable, gray) at every falling edge; enable is the value at the rising edge before."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    bench = folder / "counter_tb.sv"
    bench.write_text(TESTBENCH)
    image = folder / "counter_tb.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pcounter_tb.WIDTH={width}", f"-Pcounter_tb.STEPS={STEPS}",
                    "-o", str(image), str(bench), str(COUNTER)], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    samples = [tuple(int(field) for field in line.split())
               for line in run.stdout.splitlines() if line and line[0].isdigit()]
    assert len(samples) == STEPS
    return samples


@pytest.mark.parametrize("width", [12, 8])
def test_counts_like_a_plain_binary_counter(tmp_path, width):
    samples = simulate(tmp_path, width)
    count = 0
    for number, (enable, gray) in enumerate(samples):
        count = (count + enable) % (1 << width)
        assert gray == count ^ (count >> 1), f"step {number}"


@pytest.mark.parametrize("width", [12, 8])
def test_one_bit_moves_a_step(tmp_path, width):
    samples = simulate(tmp_path, width)
    grays = [gray for _, gray in samples]
    changes = [bin(before ^ after).count("1") for before, after in zip(grays, grays[1:])]
    assert max(changes) == 1
    assert changes.count(1) > 2 * (1 << width)
