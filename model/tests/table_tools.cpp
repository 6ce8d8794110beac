#include <cmath>

#include "support.hpp"

using namespace measure;
using namespace support;

namespace {

double value(const Result& result) {
    std::istringstream text(result.output);
    double number = NAN;
    text >> number;
    return number;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: table_tools BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/model_tables";
    const std::string work = argv[3];
    Checker checker("table_tools");

    // FLATS
    // 500 MHz up to 20 ns, then 800 MHz, on a clock with 30 ps edges.
    std::vector<double> rising, falling;
    for (double t = 1e-9; t < 20e-9; t += 2e-9) rising.push_back(t), falling.push_back(t + 1e-9);
    for (double t = 20.5e-9; t < 40e-9; t += 1.25e-9) rising.push_back(t), falling.push_back(t + 0.5e-9);
    const std::string clock = work + "/clock.txt";
    write_waveform(clock, {"v(clk_int)"}, {clock_wave(rising, falling, 30e-12, 0, 1.8, 0, 40e-9)}, 10e-12);
    write_text(work + "/windows.txt", "0.4 10e-9 19e-9\n0.6 25n 39n\n");
    Result result = run(tool + " flats " + clock + " 'v(clk_int)' " + work + "/windows.txt");
    checker.succeeds(result, "two flats");
    std::istringstream lines(result.output);
    std::string first_label, second_label;
    double first = 0, second = 0;
    lines >> first_label >> first >> second_label >> second;
    checker.check(first_label == "0.4" && second_label == "0.6", "flats keep their labels in order");
    checker.near(first / 1e6, 500, 1e-3, "first flat in MHz");
    checker.near(second / 1e6, 800, 1e-3, "second flat in MHz");

    write_text(work + "/short.txt", "0.4 10e-9 11.5e-9\n");
    checker.fails(run(tool + " flats " + clock + " 'v(clk_int)' " + work + "/short.txt"), "a window with too few edges");
    write_text(work + "/outside.txt", "0.4 30e-9 50e-9\n");
    checker.fails(run(tool + " flats " + clock + " 'v(clk_int)' " + work + "/outside.txt"), "a window past the run");
    write_text(work + "/garbled.txt", "0.4 10e-9\n");
    checker.fails(run(tool + " flats " + clock + " 'v(clk_int)' " + work + "/garbled.txt"), "a garbled window");
    checker.fails(run(tool + " flats " + work + "/missing.txt 'v(clk_int)' " + work + "/windows.txt"), "a missing wave");

    // FILTER STEP
    // 0.5 V to 0.8 V at 2 ns with a 3 ns time constant, and the same step downwards.
    Pwl rise, fall;
    for (double t = 0; t <= 40e-9; t += 20e-12) {
        double settled = t < 2e-9 ? 0 : 1 - std::exp(-(t - 2e-9) / 3e-9);
        rise.add(t, 0.5 + 0.3 * settled);
        fall.add(t, 0.8 - 0.3 * settled);
    }
    const std::string steps = work + "/steps.txt";
    write_waveform(steps, {"v(up)", "v(down)"}, {rise, fall}, 20e-12);
    result = run(tool + " tau " + steps + " 'v(up)' 2e-9 39e-9");
    checker.succeeds(result, "rising step");
    checker.near(value(result), 3e-9, 0.03e-9, "rising step's time constant");
    result = run(tool + " tau " + steps + " 'v(down)' 2e-9 39e-9");
    checker.near(value(result), 3e-9, 0.03e-9, "falling step's time constant");
    checker.fails(run(tool + " tau " + clock + " 'v(clk_int)' 30e-9 60e-9"), "a step window past the run");

    // RAIL LAG
    // The frequency falls by a tenth at the step with a first-order lag: 800 to 720 MHz at
    // 20.5 ns with 0.8 ns in a 45 ns run, and 400 to 360 MHz at 33 ns with 1.6 ns in an 85 ns
    // run, as the block run sizes it in ring cycles.
    const auto ring_step = [](double f_before, double step_time, double lag, double end) {
        std::vector<double> ring_rising, ring_falling;
        double phase = 0, t = 0, time_step = 1e-12;
        double next = 1;
        while (t < end) {
            double f = t < step_time ? f_before : 0.9 * f_before + 0.1 * f_before * std::exp(-(t - step_time) / lag);
            phase += f * time_step;
            t += time_step;
            if (phase >= next - 0.5 && ring_falling.size() < ring_rising.size()) ring_falling.push_back(t);
            if (phase >= next) {
                ring_rising.push_back(t);
                next += 1;
            }
        }
        if (ring_falling.size() < ring_rising.size()) ring_rising.pop_back();
        return clock_wave(ring_rising, ring_falling, 30e-12, 0, 1.8, 0, end);
    };
    const std::string rail = work + "/rail.txt";
    write_waveform(rail, {"v(clk_int)"}, {ring_step(800e6, 20.5e-9, 0.8e-9, 45e-9)}, 10e-12);
    result = run(tool + " rail " + rail + " 'v(clk_int)' 20.5e-9");
    checker.succeeds(result, "rail step");
    checker.near(value(result), 0.8e-9, 0.05e-9, "rail lag");
    checker.fails(run(tool + " rail " + clock + " 'v(clk_int)' 20.5e-9"), "a ring that speeds up after the step");

    const std::string slow_rail = work + "/slow_rail.txt";
    write_waveform(slow_rail, {"v(clk_int)"}, {ring_step(400e6, 33e-9, 1.6e-9, 85e-9)}, 10e-12);
    result = run(tool + " rail " + slow_rail + " 'v(clk_int)' 33e-9");
    checker.succeeds(result, "rail step of a 400 MHz ring");
    checker.near(value(result), 1.6e-9, 0.1e-9, "rail lag of a 400 MHz ring");
    checker.fails(run(tool + " rail " + slow_rail + " 'v(clk_int)' 8e-9"), "a step with too few ring cycles before it");
    write_waveform(slow_rail, {"v(clk_int)"}, {ring_step(400e6, 33e-9, 1.6e-9, 45e-9)}, 10e-12);
    checker.fails(run(tool + " rail " + slow_rail + " 'v(clk_int)' 33e-9"), "a run that ends too few ring cycles after the step");

    // EDGE TIMES
    result = run(tool + " edges " + clock + " 'v(clk_int)'");
    checker.succeeds(result, "edge times");
    std::istringstream times(result.output);
    std::vector<double> listed;
    for (double time; times >> time;) listed.push_back(time);
    checker.check(listed.size() == rising.size(), "one line a rising edge");
    if (listed.size() == rising.size()) {
        checker.near(listed.front(), rising.front(), 1e-12, "first edge time");
        checker.near(listed.back(), rising.back(), 1e-12, "last edge time");
    }
    checker.fails(run(tool + " edges " + steps + " 'v(up)'"), "a column with one rising crossing");
    checker.fails(run(tool + " edges " + clock + " 'v(nothing)'"), "a missing column");

    checker.fails(run(tool + " nothing"), "an unknown command");
    return checker.finish();
}
