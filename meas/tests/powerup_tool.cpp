#include "support.hpp"

using namespace measure;
using namespace support;

namespace {

// A clock on v(clk_out) with rising edges from FIRST, one period apart, high half of each period.
void write_clock(const std::string& path, double first, double period, std::size_t cycles, double end) {
    write_waveform(path, {"v(clk_out)"}, {regular_clock(first, period, 0.5, cycles, 20e-12, 0, 1.8, 0, end)},
                   10e-12);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: powerup_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/powerup_figures";
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("powerup_tool");

    // HAND-WRITTEN FILES
    // A 1 GHz reference, a ring 1 % slow, one that stops high after 6 ns, one with a single edge
    // before the window and one that ends before the window does. The window runs from 2.2 to
    // 10.2 ns.
    const std::string reference = cases + "/powerup_reference.txt 2.2n 10.2n";
    Result result = run(tool + " " + reference + " slow " + cases + "/powerup_slow.txt 2.2n 10.2n");
    checker.succeeds(result, "ring 1 % slow");
    checker.figure(result, "reference_mhz", 1000, 1e-3, "1 GHz reference");
    checker.figure(result, "reference_edges", 8, 0, "1 GHz reference");
    checker.figure(result, "slow_mhz", 990, 1e-3, "ring 1 % slow");
    checker.figure(result, "slow_error_pct", 1, 1e-4, "ring 1 % slow");
    checker.figure(result, "slow_edges", 8, 0, "ring 1 % slow");

    result = run(tool + " " + reference + " stuck " + cases + "/powerup_stuck.txt 2.2n 10.2n");
    checker.succeeds(result, "one edge before the window, then stuck low");
    checker.figure(result, "stuck_error_pct", 100, 0, "stuck ring");
    checker.figure(result, "stuck_edges", 0, 0, "stuck ring");
    checker.absent(result, "stuck_mhz", "stuck ring");

    result = run(tool + " " + reference + " stall " + cases + "/powerup_stall.txt 2.2n 10.2n");
    checker.succeeds(result, "ring that stops high after 6 ns");
    checker.figure(result, "stall_edges", 4, 0, "ring that stops after 6 ns");
    checker.figure(result, "stall_error_pct", 100, 0, "ring that stops after 6 ns, though its 4 edges are at 1 GHz");
    checker.absent(result, "stall_mhz", "ring that stops after 6 ns");

    checker.fails(run(tool + " " + reference + " short " + cases + "/powerup_short.txt 2.2n 10.2n"),
                  "file that ends at 8 ns, before the window");
    checker.fails(run(tool + " " + cases + "/powerup_short.txt 2.2n 10.2n"), "reference that ends before its window");
    checker.fails(run(tool + " " + cases + "/powerup_stall.txt 2.2n 10.2n"), "reference that stops in its window");
    checker.fails(run(tool + " " + cases + "/powerup_stuck.txt 2.2n 10.2n"), "reference with no edge in its window");

    // ERROR IN BOTH DIRECTIONS
    // A 650 MHz reference, and rings 1.5 % fast and slow measured in their own windows.
    const std::string base = work + "/base.txt";
    write_clock(base, 10e-9, 1 / 650e6, 60, 110e-9);
    const std::string base_args = base + " 40n 90n";
    const std::string fast = work + "/fast.txt";
    const std::string slow = work + "/slow.txt";
    write_clock(fast, 3.5e-6, 1 / (1.015 * 650e6), 60, 3.6e-6);
    write_clock(slow, 3.5e-6, 1 / (0.985 * 650e6), 60, 3.6e-6);
    result = run(tool + " " + base_args + " fast " + fast + " 3.52u 3.56u slow " + slow + " 3.52u 3.56u");
    checker.succeeds(result, "rings 1.5 % fast and slow");
    checker.figure(result, "reference_mhz", 650, 1e-3, "650 MHz reference");
    checker.figure(result, "fast_error_pct", 1.5, 1e-4, "ring 1.5 % fast");
    checker.figure(result, "slow_error_pct", 1.5, 1e-4, "ring 1.5 % slow");
    checker.figure(result, "fast_mhz", 659.75, 1e-3, "ring 1.5 % fast");

    // WORST OF A GROUP IN BOTH ORDERS
    const std::string near = work + "/near.txt";
    const std::string far = work + "/far.txt";
    write_clock(near, 10e-9, 1 / (1.005 * 650e6), 60, 110e-9);
    write_clock(far, 10e-9, 1 / (0.97 * 650e6), 60, 110e-9);
    for (const bool near_first : {true, false}) {
        const std::string first = near_first ? near : far;
        const std::string second = near_first ? far : near;
        const std::string what = near_first ? "worst state, smaller error first" : "worst state, larger error first";
        result = run(tool + " " + base_args + " state_000 " + first + " 40n 90n state_111 " + second +
                     " 40n 90n ramp " + fast + " 3.52u 3.56u --worst states_error_pct state_");
        checker.succeeds(result, what);
        checker.figure(result, "states_error_pct", 3, 1e-4, what);
        checker.figure(result, "ramp_error_pct", 1.5, 1e-4, what + ", ramp apart from the group");
    }
    result = run(tool + " " + base_args + " state_000 " + near + " 40n 90n --worst states_error_pct state_ "
                 "--worst latches_error_pct latch_");
    checker.fails(result, "group with no case");

    // FEWEST EDGES AND LONGEST GAP
    // The window runs from 40 to 90 ns and the reference period is 1.538 ns, so a gap of two
    // periods is 3.077 ns.
    const std::string three = work + "/three.txt";
    const std::string four = work + "/four.txt";
    write_clock(three, 40.5e-9, 15e-9, 3, 110e-9);
    write_clock(four, 40.5e-9, 15e-9, 4, 110e-9);
    result = run(tool + " " + base_args + " three " + three + " 40n 90n four " + four + " 40n 90n");
    checker.succeeds(result, "three and four slow edges");
    checker.figure(result, "three_error_pct", 100, 0, "three rising edges, too few");
    checker.absent(result, "three_mhz", "three rising edges");
    checker.figure(result, "four_edges", 4, 0, "four rising edges 15 ns apart");
    checker.figure(result, "four_error_pct", 100, 0, "four rising edges 15 ns apart, gaps over two periods");

    const double period = 1 / 650e6;
    for (const double gap : {1.95, 2.05}) {
        std::vector<double> rising;
        for (double t = 40.2e-9; t < 60e-9; t += period) rising.push_back(t);
        const double resume = rising.back() + gap * period;
        for (double t = resume; t < 95e-9; t += period) rising.push_back(t);
        std::vector<double> falling;
        for (std::size_t k = 0; k + 1 < rising.size(); ++k)
            if (rising[k + 1] - rising[k] < 1.5 * period) falling.push_back(rising[k] + 0.5 * period);
            else falling.push_back(rising[k + 1] - 0.5 * period);
        const std::string path = work + "/gap.txt";
        write_waveform(path, {"v(clk_out)"}, {clock_wave(rising, falling, 20e-12, 0, 1.8, 30e-9, 100e-9)}, 10e-12);
        result = run(tool + " " + base_args + " gap " + path + " 40n 90n");
        checker.succeeds(result, "one gap in the window");
        if (gap < 2) {
            checker.check(result.has("gap_mhz"), "gap of 1.95 periods is measured");
            checker.check(result.has("gap_error_pct") && result.figures.at("gap_error_pct") < 100,
                          "gap of 1.95 periods reads under 100 %");
        } else {
            checker.figure(result, "gap_error_pct", 100, 0, "gap of 2.05 periods");
            checker.absent(result, "gap_mhz", "gap of 2.05 periods");
        }
    }

    // INPUTS THAT CANNOT BE MEASURED
    checker.fails(run(tool + " " + work + "/missing.txt 2.2n 10.2n"), "missing reference");
    checker.fails(run(tool + " " + reference + " lost " + work + "/missing.txt 2.2n 10.2n"), "missing case file");
    checker.fails(run(tool + " " + reference + " garbled " + cases + "/wave_garbled.txt 0 1n"), "garbled file");
    checker.fails(run(tool + " " + reference + " cut " + cases + "/wave_truncated.txt 0 1n"), "truncated file");
    checker.fails(run(tool + " " + cases + "/wave_ngspice.txt 0 1n"), "file without v(clk_out)");
    checker.fails(run(tool + " " + reference + " slow " + cases + "/powerup_slow.txt 10.2n 2.2n"), "reversed window");
    checker.fails(run(tool + " " + reference + " slow " + cases + "/powerup_slow.txt 2.2n"), "case without its window end");
    checker.fails(run(tool + " " + reference + " Slow " + cases + "/powerup_slow.txt 2.2n 10.2n"), "case name in capitals");
    checker.fails(run(tool + " " + reference + " slow " + cases + "/powerup_slow.txt 2.2n 10.2n slow " + cases +
                      "/powerup_slow.txt 2.2n 10.2n"),
                  "case given twice");
    checker.fails(run(tool + " " + reference + " slow " + cases + "/powerup_slow.txt 2.2n 10.2x"), "time with a wrong suffix");
    checker.fails(run(tool + " " + reference + " --worst states_error_pct"), "--worst without a prefix");
    checker.fails(run(tool + " " + reference + " --level 0.9"), "unknown option");
    checker.fails(run(tool), "no arguments");

    const std::string flat = work + "/flat.txt";
    write_waveform(flat, {"v(clk_out)"}, {constant(0.9, 0, 20e-9)}, 100e-12);
    checker.fails(run(tool + " " + flat + " 2n 10n"), "flat reference");

    return checker.finish();
}
