#include "support.hpp"

#include <filesystem>
#include <tuple>

using namespace measure;
using namespace support;
namespace fs = std::filesystem;

namespace {

// Reference edge k (from 1) at 10 ns + 20 ns (k - 1), warm start at edge 3.
constexpr double reference_period = 20e-9;
constexpr double first_reference = 10e-9;
constexpr long warm_edge = 3;
constexpr long trace_edges = 56;

double reference_edge(long edge) {
    return first_reference + reference_period * static_cast<double>(edge - 1);
}

double cycle_edge(long cycle) {
    return reference_edge(cycle + warm_edge);
}

struct LoopRun {
    double slow_share = 0.99;      // output frequency against 800 MHz before cycle 25
    double settled_share = 1.002;  // and from cycle 25 on
    std::vector<long> locked;      // cycles with the lock flag set
    std::vector<long> narrow;      // cycles in the narrow gear
    std::string host = "host: ok";
    long last_edge = trace_edges;
};

// The output runs 1 % slow up to cycle 25, then settles. The supply current is 1 mA with a
// 3 mA pulse from cycle 40 to cycle 42. The phase is interpolated across the frequency change at
// cycle 25, which moves ferr16_pct by under 0.0001 %.
void write_loop(const std::string& directory, const LoopRun& run) {
    fs::create_directories(directory);
    const double end = reference_edge(trace_edges + 1) + 15e-9;

    const auto reference = regular(first_reference, reference_period, trace_edges + 1);
    const auto reference_falling =
        regular(first_reference + 10e-9, reference_period, trace_edges + 1);
    const Pwl reference_clock = clock_wave(reference, reference_falling, 200e-12, 0, 1.8, 0, end);

    const double switch_time = cycle_edge(25);
    const double slow = 800e6 * run.slow_share;
    const double settled = 800e6 * run.settled_share;
    const double start = 2e-9;
    const double switch_phase = slow * (switch_time - start);
    std::vector<double> rising, falling;
    for (long k = 0;; ++k) {
        const double cycles = static_cast<double>(k);
        const double t = cycles <= switch_phase ? start + cycles / slow
                                                : switch_time + (cycles - switch_phase) / settled;
        if (t > end - 2e-9) break;
        rising.push_back(t);
        falling.push_back(t + 0.5 / (t < switch_time ? slow : settled));
    }
    const Pwl output = clock_wave(rising, falling, 40e-12, 0, 1.8, 0, end);

    const Pwl supply = constant(1.8, 0, end);
    Pwl current;
    current.add(0, -1e-3);
    for (const auto& [t, from, to] :
         {std::tuple<double, double, double>{cycle_edge(40), -1e-3, -3e-3},
          {cycle_edge(42), -3e-3, -1e-3}}) {
        current.add(t - 0.5e-9, from);
        current.add(t + 0.5e-9, to);
    }
    current.add(end, -1e-3);

    write_waveform(directory + "/loop.txt", {"v(ref_clk)", "v(clk_out)", "v(vdd)", "i(vdd)"},
                   {reference_clock, output, supply, current}, 0.5e-9);

    std::ostringstream text;
    text << "edge cycle state lock gear freeze e count code integrator\n";
    const auto has = [](const std::vector<long>& cycles, long cycle) {
        return std::find(cycles.begin(), cycles.end(), cycle) != cycles.end();
    };
    for (long edge = 1; edge <= run.last_edge; ++edge) {
        const long cycle = edge - warm_edge;
        const bool narrow = has(run.narrow, cycle);
        text << edge << " " << cycle << (narrow ? " LOCKED " : " ACQUIRE ")
             << (has(run.locked, cycle) ? 1 : 0) << " " << (narrow ? 1 : 0) << " 0 -1 16 131 "
             << 33536 + cycle << "\n";
        if (edge == 8 && !run.host.empty()) text << run.host << "\n";
    }
    write_text(directory + "/logic_trace.txt", text.str());
}

std::vector<long> cycles_between(long from, long to) {
    std::vector<long> cycles;
    for (long c = from; c <= to; ++c) cycles.push_back(c);
    return cycles;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: loop_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/loop_figures";
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("loop_tool");
    const long last_cycle = trace_edges - warm_edge;

    // LOCK AFTER A DROPOUT
    // The flag is set at cycles 12 to 15, drops at 16 and holds from 17.
    LoopRun fast;
    fast.locked = cycles_between(12, 15);
    for (long c : cycles_between(17, last_cycle)) fast.locked.push_back(c);
    fast.narrow = cycles_between(36, last_cycle);
    std::string folder = work + "/fast";
    write_loop(folder, fast);
    Result result = run(tool + " " + folder + " --ratio 16");
    checker.succeeds(result, "0.2 % fast");
    checker.figure(result, "lock_cycles", 17, 0, "0.2 % fast, lock held from cycle 17");
    checker.figure(result, "ferr16_pct", 0.2, 1e-3, "0.2 % fast");
    checker.figure(result, "power_mw", 1.8 + 3.6 * 40.0 / 320, 1e-4, "0.2 % fast, power");
    checker.figure(result, "freq_final_mhz", 801.6, 1e-3, "0.2 % fast");
    checker.figure(result, "cycles", static_cast<double>(last_cycle), 0, "0.2 % fast");
    checker.figure(result, "narrow_held_cycles", static_cast<double>(last_cycle - 36 + 1), 0,
                   "0.2 % fast, narrow gear from cycle 36");

    result = run(tool + " " + folder + " --ratio 16 --cycles-from 24 --cycles-to 39");
    checker.figure(result, "ferr16_pct", 100 * ((0.99 + 15 * 1.002) / 16 - 1), 1e-3,
                   "window moved one cycle into the slow part");
    result = run(tool + " " + folder + " --ratio 16 --power-from 42 --power-to 57");
    checker.fails(result, "power window past the trace");
    result = run(tool + " " + folder + " --ratio 8");
    checker.figure(result, "ferr16_pct", 100 * (2 * 1.002 - 1), 1e-3, "ratio 8 on a ratio 16 run");

    // SLOW, LOCKED FROM BEFORE THE WARM START
    LoopRun slow;
    slow.settled_share = 0.997;
    slow.locked = cycles_between(-2, last_cycle);
    slow.narrow = cycles_between(30, 40);
    for (long c : cycles_between(45, last_cycle)) slow.narrow.push_back(c);
    folder = work + "/slow";
    write_loop(folder, slow);
    result = run(tool + " " + folder + " --ratio 16");
    checker.figure(result, "ferr16_pct", 0.3, 1e-3, "0.3 % slow");
    checker.figure(result, "lock_cycles", 0, 0, "locked from before the warm start");
    checker.figure(result, "narrow_held_cycles", static_cast<double>(last_cycle - 45 + 1), 0,
                   "narrow gear left at cycle 41 and entered again at 45");

    // LOCK LOST AT THE END
    LoopRun lost;
    lost.locked = cycles_between(10, last_cycle - 1);
    lost.narrow = cycles_between(36, last_cycle);
    folder = work + "/lost";
    write_loop(folder, lost);
    result = run(tool + " " + folder + " --ratio 16");
    checker.succeeds(result, "lock lost at the last cycle");
    checker.absent(result, "lock_cycles", "lock lost at the last cycle");
    checker.check(result.output.find("lock flag was not held") != std::string::npos,
                  "lock lost at the last cycle: the missing lock_cycles is explained");
    checker.figure(result, "ferr16_pct", 0.2, 1e-3, "lock lost at the last cycle");
    checker.figure(result, "narrow_held_cycles", 0, 0, "lock lost at the last cycle");

    // REGISTER HOST
    LoopRun mismatch = fast;
    mismatch.host = "host: mismatch RATIO wrote 16 read 8";
    folder = work + "/host_mismatch";
    write_loop(folder, mismatch);
    checker.fails(run(tool + " " + folder + " --ratio 16"), "host read-back mismatch");

    LoopRun silent = fast;
    silent.host = "";
    folder = work + "/host_silent";
    write_loop(folder, silent);
    checker.fails(run(tool + " " + folder + " --ratio 16"), "no host: ok line");

    // INPUTS THAT CANNOT BE MEASURED
    LoopRun short_trace;
    short_trace.last_edge = 43;
    folder = work + "/short_trace";
    write_loop(folder, short_trace);
    checker.fails(run(tool + " " + folder + " --ratio 16"), "trace ending at cycle 40");
    checker.fails(run(tool + " " + work + "/fast"), "missing ratio");
    checker.fails(run(tool + " " + work + "/absent --ratio 16"), "missing folder");

    folder = work + "/garbled_trace";
    write_loop(folder, fast);
    std::string text = read_text(folder + "/logic_trace.txt");
    text.replace(text.find("\n30 27 ACQUIRE 1"), 16, "\n30 27 ACQUIRE x");
    write_text(folder + "/logic_trace.txt", text);
    checker.fails(run(tool + " " + folder + " --ratio 16"), "lock flag that is not a number");

    folder = work + "/truncated_trace";
    write_loop(folder, fast);
    text = read_text(folder + "/logic_trace.txt");
    text.resize(text.size() - 3);
    write_text(folder + "/logic_trace.txt", text);
    checker.fails(run(tool + " " + folder + " --ratio 16"), "truncated trace");

    folder = work + "/skipped_cycle";
    write_loop(folder, fast);
    text = read_text(folder + "/logic_trace.txt");
    const auto line = text.find("\n20 17 ");
    text.erase(line, text.find('\n', line + 1) - line);
    write_text(folder + "/logic_trace.txt", text);
    checker.fails(run(tool + " " + folder + " --ratio 16"), "trace with a missing cycle");

    folder = work + "/truncated_wave";
    write_loop(folder, fast);
    text = read_text(folder + "/loop.txt");
    text.resize(text.size() / 2);
    write_text(folder + "/loop.txt", text);
    checker.fails(run(tool + " " + folder + " --ratio 16"), "truncated waveform");

    folder = work + "/no_current";
    write_loop(folder, fast);
    fs::copy_file(cases + "/wave_ngspice.txt", folder + "/loop.txt",
                  fs::copy_options::overwrite_existing);
    checker.fails(run(tool + " " + folder + " --ratio 16"), "waveform without the loop's columns");

    return checker.finish();
}
