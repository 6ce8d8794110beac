#include "support.hpp"

#include <filesystem>

using namespace measure;
using namespace support;
namespace fs = std::filesystem;

namespace {

constexpr double step_time = 300e-9;
constexpr double release_time = 360e-9;
constexpr double first_locked = 140.3e-9;
constexpr double first_after_step = first_locked + 128 * 1.25e-9;

// Delays of the kit cell chain for rising and falling launches, before the supply settles low
// and after.
struct Chain {
    double rise_before = 300e-12;
    double fall_before = 310e-12;
    double rise_after = 330e-12;
    double fall_after = 341e-12;
};

// Product of a wave from 0 to 1 with the supply, so the chain swings rail to rail.
Pwl on_supply(const Pwl& unit, const Pwl& supply) {
    std::vector<double> times = unit.time;
    times.insert(times.end(), supply.time.begin(), supply.time.end());
    std::sort(times.begin(), times.end());
    Pwl wave;
    for (double t : times)
        if (wave.time.empty() || t - wave.time.back() > 1e-18) wave.add(t, unit.at(t) * supply.at(t));
    return wave;
}

// Periods of 1 ns up to 140 ns, then 1.25 ns up to the step, then the given periods from the
// first edge after the step (300.3 ns), then 1.25 ns again. The supply falls 90 mV in 1 ns from
// the step and rises back from the release at 360 ns.
void write_droop(const std::string& directory, const std::vector<double>& after_step,
                 double start = 0, const Chain& chain = Chain{}, bool swap_chain = false) {
    fs::create_directories(directory);
    std::vector<double> rising;
    for (double t = start + 0.5e-9; t < 140e-9; t += 1e-9) rising.push_back(t);
    double t = std::max(first_locked, start + 0.5e-9);
    while (t < step_time) {
        rising.push_back(t);
        t += 1.25e-9;
    }
    for (double period : after_step) {
        rising.push_back(t);
        t += period;
    }
    const double end = std::max(t, release_time) + 20e-9;
    while (t < end - 1.25e-9) {
        rising.push_back(t);
        t += 1.25e-9;
    }
    std::vector<double> falling;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k)
        falling.push_back(0.5 * (rising[k] + rising[k + 1]));

    Pwl supply;
    supply.add(start, 1.8);
    supply.add(step_time, 1.8);
    supply.add(step_time + 1e-9, 1.71);
    supply.add(release_time, 1.71);
    supply.add(release_time + 1e-9, 1.8);
    supply.add(end, 1.8);

    // Launches every 1 ns from 0.25 ns after the start, rising and falling in turn. Those from
    // 300.5 ns to the release see the low supply, which is within a tenth of the step from
    // 300.9 ns, so 57 launches (301.25 to 357.25 ns) fall in the droop's window.
    std::vector<double> launch_rise, launch_fall, arrive_rise, arrive_fall;
    bool rises = true;
    for (double launch = start + 0.25e-9; launch < end - 2e-9; launch += 1e-9, rises = !rises) {
        const bool after = launch > step_time + 0.5e-9 && launch < release_time;
        const double delay = rises ? (after ? chain.rise_after : chain.rise_before)
                                   : (after ? chain.fall_after : chain.fall_before);
        (rises ? launch_rise : launch_fall).push_back(launch);
        (rises ? arrive_rise : arrive_fall).push_back(launch + delay);
    }
    const Pwl first = on_supply(clock_wave(launch_rise, launch_fall, 40e-12, 0, 1, start, end), supply);
    const Pwl last = on_supply(clock_wave(arrive_rise, arrive_fall, 40e-12, 0, 1, start, end), supply);

    write_waveform(directory + "/droop.txt", {"v(clk_out)", "v(vdd)", "v(chain1)", "v(chain11)"},
                   {clock_wave(rising, falling, 40e-12, 0, 1.8, start, end), supply,
                    swap_chain ? last : first, swap_chain ? first : last},
                   20e-12);
}

// Periods after the step: the droop stretches them, 1.31 ns up to 334.3 ns and 1.40 ns from
// there to 360.9 ns, and after the release two come out short.
std::vector<double> droop_periods(double first_short, double second_short) {
    std::vector<double> periods{1.26e-9, 1.30e-9};
    while (periods.size() < 26) periods.push_back(1.31e-9);
    while (periods.size() < 45) periods.push_back(1.40e-9);
    periods.push_back(first_short);
    periods.push_back(second_short);
    return periods;
}

// Keeps the first three columns of a waveform file.
void text_without_chain(const std::string& path) {
    std::istringstream lines(read_text(path));
    std::ostringstream kept;
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string field;
        for (int i = 0; i < 3 && fields >> field; ++i) kept << " " << field;
        kept << "\n";
    }
    write_text(path, kept.str());
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: droop_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/droop_figures";
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("droop_tool");

    // SHORTER PERIOD LAST
    const auto late = droop_periods(1.24e-9, 1.235e-9);
    std::string folder = work + "/shorter_last";
    write_droop(folder, late);
    Result result = run(tool + " " + folder + " --step 300n --release 360n");
    checker.succeeds(result, "shorter period last");
    checker.figure(result, "t_lock_ps", 1250, 1e-3, "shorter period last");
    checker.figure(result, "t2_ps", 1300, 1e-3, "shorter period last");
    checker.figure(result, "drop_pct", 100 * (1 - 1.25 / 1.30), 1e-4, "shorter period last");
    checker.figure(result, "short_pct", 100 * (1 - 1.235 / 1.25), 1e-4, "shorter period last");
    double shortest_start = first_after_step;
    for (std::size_t k = 0; k + 1 < late.size(); ++k) shortest_start += late[k];
    checker.figure(result, "short_at_ns", shortest_start * 1e9, 1e-4, "shorter period last");
    checker.figure(result, "vdd_step_mv", 90, 1e-6, "shorter period last");
    checker.figure(result, "release_short_pct", 100 * (1 - 1.235 / 1.25), 1e-4,
                   "shorter period last");
    checker.figure(result, "chain_delay_ps", 305, 1e-3, "shorter period last, chain");
    checker.figure(result, "chain_droop_delay_ps", 335.5, 1e-3, "shorter period last, chain");
    checker.figure(result, "cell_stretch_pct", 100 * (335.5 / 305 - 1), 1e-4,
                   "shorter period last, chain");
    checker.figure(result, "chain_droop_launches", 57, 0, "shorter period last, chain");
    checker.figure(result, "t_settled_ps", 1400, 1e-3, "shorter period last, settled");
    checker.figure(result, "settled_stretch_pct", 12, 1e-4, "shorter period last, settled");
    checker.figure(result, "settled_to_cell_ratio", 12 / (100 * (335.5 / 305 - 1)), 1e-4,
                   "shorter period last, settled against the chain");

    // SHORTER PERIOD FIRST
    const auto early = droop_periods(1.235e-9, 1.24e-9);
    folder = work + "/shorter_first";
    write_droop(folder, early);
    result = run(tool + " " + folder + " --step 300n");
    checker.figure(result, "short_pct", 100 * (1 - 1.235 / 1.25), 1e-4, "shorter period first");
    shortest_start = first_after_step;
    for (std::size_t k = 0; k + 2 < early.size(); ++k) shortest_start += early[k];
    checker.figure(result, "short_at_ns", shortest_start * 1e9, 1e-4, "shorter period first");
    checker.absent(result, "release_short_pct", "shorter period first, no release given");

    // NO SHORT PERIOD
    folder = work + "/no_short";
    write_droop(folder, droop_periods(1.25e-9, 1.26e-9));
    result = run(tool + " " + folder + " --step 300n --release 360n");
    checker.figure(result, "short_pct", 0, 1e-9, "no period shorter than locked");
    checker.figure(result, "release_short_pct", 0, 1e-9, "no period shorter than locked");

    // FASTER AFTER THE STEP
    folder = work + "/faster";
    write_droop(folder, {1.24e-9, 1.2e-9, 1.25e-9});
    result = run(tool + " " + folder + " --step 300n");
    checker.figure(result, "drop_pct", 100 * (1 - 1.25 / 1.2), 1e-4,
                   "a rise gives a negative drop");
    checker.figure(result, "short_pct", 4, 1e-4, "faster after the step");

    // CHAIN FASTER IN THE DROOP
    Chain faster;
    faster.rise_after = 270e-12;
    faster.fall_after = 279e-12;
    folder = work + "/chain_faster";
    write_droop(folder, late, 0, faster);
    result = run(tool + " " + folder + " --step 300n --release 360n");
    checker.figure(result, "cell_stretch_pct", 100 * (274.5 / 305 - 1), 1e-4,
                   "a faster chain gives a negative stretch");
    checker.absent(result, "settled_to_cell_ratio", "no ratio against a chain that speeds up");

    // INPUTS THAT CANNOT BE MEASURED
    folder = work + "/chain_swapped";
    write_droop(folder, late, 0, Chain{}, true);
    checker.fails(run(tool + " " + folder + " --step 300n"), "chain columns swapped");
    folder = work + "/no_chain";
    write_droop(folder, late);
    text_without_chain(folder + "/droop.txt");
    checker.fails(run(tool + " " + folder + " --step 300n"), "no chain columns");
    checker.fails(run(tool + " " + work + "/shorter_last"), "missing step time");
    checker.fails(run(tool + " " + work + "/absent --step 300n"), "missing folder");
    checker.fails(run(tool + " " + work + "/shorter_last --step 1000n"), "step after the file");
    checker.fails(run(tool + " " + work + "/shorter_last --step 300n --release 200n"),
                  "release before the step");
    checker.fails(run(tool + " " + work + "/shorter_last --step 300n --release 335n"),
                  "droop shorter than the 40 ns before its settled window");
    checker.fails(run(tool + " " + work + "/shorter_last --step 300n --release 600n"),
                  "release after the file");
    folder = work + "/late_start";
    write_droop(folder, late, 150e-9);
    checker.fails(run(tool + " " + folder + " --step 300n"),
                  "file starting less than 160 ns before the step");
    folder = work + "/truncated";
    write_droop(folder, late);
    std::string text = read_text(folder + "/droop.txt");
    text.resize(text.size() - 30);
    write_text(folder + "/droop.txt", text);
    checker.fails(run(tool + " " + folder + " --step 300n"), "truncated file");
    folder = work + "/garbled";
    fs::create_directories(folder);
    fs::copy_file(cases + "/wave_garbled.txt", folder + "/droop.txt");
    checker.fails(run(tool + " " + folder + " --step 1n"), "garbled file");

    return checker.finish();
}
