#include "measure.hpp"

#include <algorithm>

using namespace measure;

namespace {

constexpr double lock_window = 160e-9;  // s before the step

void droop_figures(const std::vector<std::string>& args, std::ostream& out) {
    std::string directory;
    bool have_step = false, have_release = false;
    double step = 0, release = 0;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--step" || args[i] == "--release") {
            if (i + 1 == args.size()) throw Error(args[i] + " needs a time");
            const double value = parse_number(args[i + 1]);
            if (args[i] == "--step") {
                step = value;
                have_step = true;
            } else {
                release = value;
                have_release = true;
            }
            ++i;
        } else if (args[i].rfind("--", 0) == 0) {
            throw Error("unknown option " + args[i]);
        } else if (directory.empty()) {
            directory = args[i];
        } else {
            throw Error("more than one folder given");
        }
    }
    if (directory.empty() || !have_step)
        throw Error("usage: droop_figures DIR --step T0 [--release T1]");
    if (have_release && !(release > step)) throw Error("the release must come after the step");

    const Waveform waveform = read_waveform(directory + "/droop.txt");
    const Trace clock = trace(waveform, "v(clk_out)");
    const Trace supply = trace(waveform, "v(vdd)");
    if (waveform.start() > step - lock_window)
        throw Error("droop.txt starts after 160 ns before the step");
    if (waveform.end() <= step) throw Error("droop.txt ends before the step");

    // LOCKED PERIOD
    const Window locked{step - lock_window, step};
    const double level = midpoint(clock, {locked.from, waveform.end()});
    const double lock_period = mean_period(edges(clock, level, Edge::rising, locked));

    // PERIODS AFTER THE STEP
    const auto after = edges(clock, level, Edge::rising, {step, waveform.end()});
    if (after.size() < 3)
        throw Error(std::to_string(after.size()) +
                    " rising edges of v(clk_out) after the step, the second period needs 3");
    const auto periods_after = periods(after);

    std::size_t shortest = 0;
    for (std::size_t k = 1; k < periods_after.size(); ++k)
        if (periods_after[k] < periods_after[shortest]) shortest = k;
    const double second = periods_after[1];

    print_figure(out, "t_lock_ps", lock_period * 1e12);
    print_figure(out, "t2_ps", second * 1e12);
    print_figure(out, "drop_pct", 100 * (1 - lock_period / second));
    print_figure(out, "short_pct",
                 std::max(0.0, 100 * (1 - periods_after[shortest] / lock_period)));
    print_figure(out, "short_at_ns", after[shortest] * 1e9);

    // SUPPLY STEP
    const double locked_supply = time_average(supply, locked);
    const double lowest_supply = swing(supply, {step, have_release ? release : waveform.end()}).low;
    print_figure(out, "vdd_step_mv", 1e3 * (locked_supply - lowest_supply));

    // RELEASE
    if (have_release) {
        double release_short = 0;
        bool any = false;
        for (std::size_t k = 0; k < periods_after.size(); ++k) {
            if (after[k] < release) continue;
            release_short = std::max(release_short, 100 * (1 - periods_after[k] / lock_period));
            any = true;
        }
        if (!any) throw Error("droop.txt holds no complete period after the release");
        print_figure(out, "release_short_pct", release_short);
    }
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("droop_figures", argc, argv, droop_figures);
}
