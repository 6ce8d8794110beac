#include "support.hpp"

#include <filesystem>

using namespace measure;
using namespace support;
namespace fs = std::filesystem;

namespace {

using Sweep = std::map<int, std::map<int, double>>;  // stages, code, MHz

// A sweep point runs for 40 of its own periods, so its second half holds 20 rising edges.
void write_point(const std::string& directory, int stages, int code, double mhz) {
    const double period = 1e-6 / mhz;
    const std::string path =
        directory + "/ring_b" + std::to_string(stages) + "_c" + std::to_string(code) + ".txt";
    write_waveform(path, {"v(clk_out)"},
                   {regular_clock(0.5 * period, period, 0.5, 40, 40e-12, 0, 1.8, 0, 40.2 * period)},
                   period / 40);
}

void write_sweep(const std::string& directory, const Sweep& sweep) {
    fs::create_directories(directory);
    for (const auto& [stages, points] : sweep)
        for (const auto& [code, mhz] : points) write_point(directory, stages, code, mhz);
}

void write_flat_point(const std::string& directory, int stages, int code) {
    write_waveform(
        directory + "/ring_b" + std::to_string(stages) + "_c" + std::to_string(code) + ".txt",
        {"v(clk_out)"}, {constant(0, 0, 100e-9)}, 100e-12);
}

// BAND CHANGE WAVES
// clk_int runs in the old band, stops low for 10 ns and restarts in the new band. Stage 1 swings
// 0.2 to 1.3 V, leads clk_int by 0.3 ns and is inverted, so the keeper holds it high in the stop.
struct ChangeWave {
    ChangeWave(double old_band, double new_band) : old_period(old_band), new_period(new_band) {}

    double old_period;
    double new_period;
    int old_cycles = 20;
    int new_cycles = 25;
    double restart_scale = 1;              // new-band period against the sweep
    std::map<int, double> clock_high_old;  // cycle, high share of the period
    std::map<int, double> clock_high_new;
    std::map<int, double> stage_low_old;  // cycle, low share of stage 1
    bool restarts = true;
};

void write_change(const std::string& path, const ChangeWave& change) {
    std::vector<double> clock_rising, clock_falling, stage_rising, stage_falling;
    const double lead = 0.3e-9;
    double t = 1e-9;
    for (int k = 0; k < change.old_cycles; ++k) {
        const double high = change.clock_high_old.count(k) ? change.clock_high_old.at(k) : 0.5;
        const double low = change.stage_low_old.count(k) ? change.stage_low_old.at(k) : high;
        clock_rising.push_back(t);
        clock_falling.push_back(t + high * change.old_period);
        stage_falling.push_back(t - lead);
        stage_rising.push_back(t - lead + low * change.old_period);
        t += change.old_period;
    }
    t += 10e-9;
    const double new_period = change.new_period * change.restart_scale;
    if (change.restarts) {
        for (int k = 0; k < change.new_cycles; ++k) {
            const double high = change.clock_high_new.count(k) ? change.clock_high_new.at(k) : 0.5;
            clock_rising.push_back(t);
            clock_falling.push_back(t + high * new_period);
            stage_falling.push_back(t - lead);
            stage_rising.push_back(t - lead + high * new_period);
            t += new_period;
        }
    }
    const double end = t + 2e-9;
    write_waveform(path, {"v(clk_int)", "v(xdut.xring.n1)"},
                   {clock_wave(clock_rising, clock_falling, 40e-12, 0, 1.8, 0, end),
                    clock_wave(stage_rising, stage_falling, 40e-12, 0.2, 1.3, 0, end)},
                   10e-12);
}

double period_of(const Sweep& sweep, int stages, int code) {
    return 1e-6 / sweep.at(stages).at(code);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: ring_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/ring_figures";
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("ring_tool");

    // ORDINARY BANDS
    // The 7-stage band holds the lowest frequency here and the 3-stage band the highest.
    const Sweep ordinary{{7, {{0, 560}, {128, 420}, {255, 300}}},
                         {5, {{0, 780}, {128, 590}, {255, 420}}},
                         {3, {{0, 1300}, {128, 980}, {255, 700}}}};
    const std::string first = work + "/ordinary";
    write_sweep(first, ordinary);
    {
        ChangeWave seven_to_five{period_of(ordinary, 7, 0), period_of(ordinary, 5, 0)};
        seven_to_five.stage_low_old[5] = 0.42;
        seven_to_five.clock_high_new[0] = 0.45;
        write_change(first + "/ring_change_7_5_c0.txt", seven_to_five);
        ChangeWave five_to_three{period_of(ordinary, 5, 255), period_of(ordinary, 3, 255)};
        five_to_three.clock_high_new[2] = 0.38;
        write_change(first + "/ring_change_5_3_c255.txt", five_to_three);
    }
    Result result = run(tool + " " + first);
    checker.succeeds(result, "ordinary bands");
    const double tolerance = 1e-4;
    checker.figure(result, "f_lo_7_mhz", 300, tolerance, "ordinary bands");
    checker.figure(result, "f_hi_7_mhz", 560, tolerance, "ordinary bands");
    checker.figure(result, "f_lo_5_mhz", 420, tolerance, "ordinary bands");
    checker.figure(result, "f_hi_3_mhz", 1300, tolerance, "ordinary bands");
    checker.figure(result, "span_7", 560.0 / 300, 1e-5, "ordinary bands");
    checker.figure(result, "span_3", 1300.0 / 700, 1e-5, "ordinary bands");
    checker.figure(result, "f_min_mhz", 300, tolerance, "ordinary bands, lowest in 7 stages");
    checker.figure(result, "f_max_mhz", 1300, tolerance, "ordinary bands, highest in 3 stages");
    checker.figure(result, "overlap_75_pct", 100 * (560.0 / 420 - 1), 1e-3, "ordinary bands");
    checker.figure(result, "overlap_53_pct", 100 * (780.0 / 700 - 1), 1e-3, "ordinary bands");
    checker.figure(result, "monotonic_errors", 0, 0, "ordinary bands");
    checker.figure(result, "k_b7_c64", 20e-9 * 140e6 / 128, 1e-6,
                   "ordinary bands, K of 7 stages low codes");
    checker.figure(result, "k_b7_c191", 20e-9 * 120e6 / 127, 1e-6,
                   "ordinary bands, K at the mid code");
    checker.figure(result, "k_min", 20e-9 * 120e6 / 127, 1e-6, "ordinary bands");
    checker.figure(result, "k_max", 20e-9 * 320e6 / 128, 1e-6, "ordinary bands");
    checker.figure(result, "change_runs", 2, 0, "ordinary bands");
    checker.figure(result, "change_restarts", 2, 0, "ordinary bands");
    // 38 % of the new period after the stop is narrower than 42 % of the old period before it.
    checker.figure(result, "change_min_pulse_pct", 38, 1e-4, "narrowest pulse in the first file");

    // UNUSUAL ORDER
    // The lowest frequency sits in the 3-stage band and the highest in the 7-stage band, and the
    // 5-stage band rises from code 0 to 128.
    const Sweep unusual{{7, {{0, 1400}, {128, 900}, {255, 500}}},
                        {5, {{0, 800}, {128, 850}, {255, 450}}},
                        {3, {{0, 700}, {128, 500}, {255, 250}}}};
    const std::string second = work + "/unusual";
    write_sweep(second, unusual);
    {
        ChangeWave three_to_five{period_of(unusual, 3, 0), period_of(unusual, 5, 0)};
        three_to_five.clock_high_old[4] = 0.45;
        write_change(second + "/ring_change_3_5_c0.txt", three_to_five);
        ChangeWave seven_to_five{period_of(unusual, 7, 255), period_of(unusual, 5, 255)};
        seven_to_five.stage_low_old[7] = 0.35;
        write_change(second + "/ring_change_7_5_c255.txt", seven_to_five);
    }
    result = run(tool + " " + second);
    checker.succeeds(result, "unusual order");
    checker.figure(result, "f_min_mhz", 250, tolerance, "unusual order, lowest in 3 stages");
    checker.figure(result, "f_max_mhz", 1400, tolerance, "unusual order, highest in 7 stages");
    checker.figure(result, "monotonic_errors", 1, 0, "unusual order, one rising step");
    checker.figure(result, "k_b5_c64", -20e-9 * 50e6 / 128, 1e-6, "unusual order, negative K");
    checker.figure(result, "k_min", -20e-9 * 50e6 / 128, 1e-6, "unusual order");
    checker.figure(result, "overlap_75_pct", 100 * (1400.0 / 450 - 1), 1e-3, "unusual order");
    checker.figure(result, "change_min_pulse_pct", 35, 1e-4, "narrowest pulse in the last file");

    // POINTS AND CHANGES THAT FAIL
    // 3 stages at code 255 never starts, one change stays stopped, one restarts 20 % slow.
    const std::string third = work + "/failing";
    write_sweep(third, ordinary);
    write_flat_point(third, 3, 255);
    {
        ChangeWave stays_stopped{period_of(ordinary, 7, 0), period_of(ordinary, 5, 0)};
        stays_stopped.restarts = false;
        write_change(third + "/ring_change_7_5_c0.txt", stays_stopped);
        ChangeWave slow_restart{period_of(ordinary, 5, 0), period_of(ordinary, 3, 0)};
        slow_restart.restart_scale = 1.2;
        write_change(third + "/ring_change_5_3_c0.txt", slow_restart);
        ChangeWave no_reference{period_of(ordinary, 5, 255), period_of(ordinary, 5, 255)};
        write_change(third + "/ring_change_5_3_c255.txt", no_reference);
    }
    result = run(tool + " " + third);
    checker.succeeds(result, "failing points");
    checker.check(result.output.find("ring_b3_c255 did not oscillate") != std::string::npos,
                  "failing points: the stopped point is reported");
    checker.figure(result, "f_hi_3_mhz", 1300, tolerance, "failing points");
    checker.figure(result, "f_lo_7_mhz", 300, tolerance, "failing points");
    checker.figure(result, "k_b3_c64", 20e-9 * 320e6 / 128, 1e-6, "failing points");
    for (const char* name :
         {"f_lo_3_mhz", "span_3", "f_min_mhz", "overlap_53_pct", "monotonic_errors", "k_min",
          "k_max", "k_b3_c191", "change_min_pulse_pct"})
        checker.absent(result, name, "failing points");
    checker.figure(result, "change_runs", 3, 0, "failing points");
    checker.figure(result, "change_restarts", 0, 0, "failing points, none restarted");

    // NINE AND TEN EDGES
    // The second half of a 19-period file holds 9 rising edges, of a 21-period file 10.
    const std::string edge_count = work + "/edge_count";
    write_sweep(edge_count, ordinary);
    for (const auto& [periods, code] : {std::pair<int, int>{19, 128}, {21, 255}}) {
        const double period = 1e-6 / ordinary.at(7).at(code);
        write_waveform(edge_count + "/ring_b7_c" + std::to_string(code) + ".txt", {"v(clk_out)"},
                       {regular_clock(0.5 * period, period, 0.5, periods, 40e-12, 0, 1.8, 0,
                                      (periods + 0.25) * period)},
                       period / 40);
    }
    result = run(tool + " " + edge_count);
    checker.check(result.output.find("ring_b7_c128 did not oscillate: 9") != std::string::npos,
                  "9 rising edges are too few");
    checker.figure(result, "f_lo_7_mhz", 300, tolerance, "10 rising edges are enough");

    // LOCK POINTS
    // Each band falls by the same ratio every code, so the step at a lock point is known exactly.
    // In the first set the 5-stage band has the largest step, in the second the 3-stage band.
    const auto per_code = [](double fast, double slow) {
        return 100 * (std::pow(fast / slow, 1.0 / 255) - 1);
    };
    const auto log_linear = [](double fast, double slow) {
        std::map<int, double> points;
        for (int code : {0, 96, 192, 255})
            points[code] = fast * std::pow(slow / fast, code / 255.0);
        return points;
    };
    const std::string steps_five = work + "/steps_five";
    write_sweep(steps_five, {{7, log_linear(500, 250)},
                             {5, log_linear(800, 350)},
                             {3, log_linear(1200, 600)}});
    result = run(tool + " " + steps_five);
    checker.succeeds(result, "lock points, steepest in 5 stages");
    checker.figure(result, "band_400", 5, 0, "400 MHz in 5 stages, whose code 255 is 350 MHz");
    checker.figure(result, "band_650", 5, 0, "650 MHz in 5 stages, 600 MHz is above 0.9 of it");
    checker.figure(result, "band_700", 3, 0, "700 MHz in 3 stages");
    checker.figure(result, "code_400", 255 * std::log(2.0) / std::log(800.0 / 350), 0.05,
                   "lock code of 400 MHz");
    checker.figure(result, "step_400_pct", per_code(800, 350), 1e-4, "step in 5 stages");
    checker.figure(result, "step_800_pct", per_code(1200, 600), 1e-4, "step in 3 stages");
    checker.figure(result, "step_max_pct", per_code(800, 350), 1e-4, "largest step, 5 stages");

    const std::string steps_three = work + "/steps_three";
    write_sweep(steps_three, {{7, log_linear(500, 250)},
                              {5, log_linear(760, 400)},
                              {3, log_linear(1300, 600)}});
    result = run(tool + " " + steps_three);
    checker.succeeds(result, "lock points, steepest in 3 stages");
    checker.figure(result, "band_400", 7, 0, "400 MHz in 7 stages, 5 stages end at 400 MHz");
    checker.figure(result, "step_400_pct", per_code(500, 250), 1e-4, "step in 7 stages");
    checker.figure(result, "step_450_pct", per_code(760, 400), 1e-4, "step in 5 stages");
    checker.figure(result, "step_max_pct", per_code(1300, 600), 1e-4, "largest step, 3 stages");

    // No band reaches down to 0.9 of 400 MHz.
    const std::string steps_high = work + "/steps_high";
    write_sweep(steps_high, {{7, log_linear(560, 420)},
                             {5, log_linear(780, 500)},
                             {3, log_linear(1300, 700)}});
    result = run(tool + " " + steps_high);
    checker.succeeds(result, "lock points out of reach");
    checker.check(result.output.find("lock point 400 MHz: no band") != std::string::npos,
                  "lock points out of reach: 400 MHz is reported");
    checker.absent(result, "band_400", "lock points out of reach");
    checker.absent(result, "step_max_pct", "lock points out of reach");
    checker.figure(result, "band_800", 3, 0, "lock points out of reach, 800 MHz still found");

    // INPUTS THAT CANNOT BE READ
    checker.fails(run(tool + " " + work + "/absent"), "missing folder");
    const std::string missing_band = work + "/missing_band";
    write_sweep(missing_band, ordinary);
    fs::remove(missing_band + "/ring_b5_c0.txt");
    checker.fails(run(tool + " " + missing_band), "missing code 0 of the 5-stage band");
    const std::string garbled = work + "/garbled";
    write_sweep(garbled, ordinary);
    fs::copy_file(cases + "/wave_garbled.txt", garbled + "/ring_b5_c128.txt",
                  fs::copy_options::overwrite_existing);
    checker.fails(run(tool + " " + garbled), "garbled sweep point");
    const std::string truncated = work + "/truncated";
    write_sweep(truncated, ordinary);
    write_change(truncated + "/ring_change_7_5_c0.txt",
                 ChangeWave{period_of(ordinary, 7, 0), period_of(ordinary, 5, 0)});
    std::string text = read_text(truncated + "/ring_change_7_5_c0.txt");
    text.resize(text.size() * 2 / 3);
    write_text(truncated + "/ring_change_7_5_c0.txt", text);
    checker.fails(run(tool + " " + truncated), "truncated band change");

    return checker.finish();
}
