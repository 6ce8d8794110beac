#include "measure.hpp"

#include <algorithm>

using namespace measure;

namespace {

constexpr double lock_window = 160e-9;   // s before the step
constexpr double chain_margin = 2e-9;     // s, last launch before a supply edge
constexpr double settle_delay = 40e-9;    // s from the step to the settled window

// Crossings of half the supply at each instant, so that the smaller swing in the droop does not
// shift the measured delay.
std::vector<Crossing> half_supply_crossings(const Trace& signal, const Trace& supply, Window window) {
    Trace relative = signal;
    for (std::size_t i = 0; i < relative.value.size(); ++i)
        relative.value[i] -= 0.5 * supply.value[i];
    return crossings(relative, 0.0, window);
}

struct ChainDelay {
    double delay;
    int launches;
};

// Mean delay through the chain of the launches in the window, the mean of rising and falling
// edges taken apart so that an odd count of either does not bias it.
ChainDelay chain_delay(const std::vector<Crossing>& first, const std::vector<Crossing>& last, Window window,
                       const std::string& what) {
    double sum[2] = {0, 0};
    int count[2] = {0, 0};
    for (const Crossing& launch : first) {
        if (launch.time < window.from || launch.time > window.to) continue;
        const auto arrival = std::find_if(last.begin(), last.end(), [&](const Crossing& c) {
            return c.time > launch.time && c.edge == launch.edge;
        });
        if (arrival == last.end())
            throw Error("v(chain11) has no edge after the launch at " + format_number(launch.time * 1e9) +
                        " ns");
        const double delay = arrival->time - launch.time;
        if (delay > 1e-9)
            throw Error("the chain delay after the launch at " + format_number(launch.time * 1e9) +
                        " ns is over 1 ns, so the edges do not pair");
        const int k = launch.edge == Edge::rising ? 0 : 1;
        sum[k] += delay;
        ++count[k];
    }
    if (count[0] == 0 || count[1] == 0)
        throw Error("the chain has no rising or no falling launch " + what);
    return {0.5 * (sum[0] / count[0] + sum[1] / count[1]), count[0] + count[1]};
}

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
    if (have_release && waveform.end() <= release) throw Error("droop.txt ends before the release");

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

    // SETTLED STRETCH
    // The ring keeps slowing while vring settles, so the mean period from 40 ns after the step to
    // the release is judged as well as the second period.
    const double droop_end = have_release ? release : waveform.end();
    if (!(droop_end > step + settle_delay))
        throw Error("the droop ends within 40 ns of the step, so it has no settled window");
    const auto settled_edges = edges(clock, level, Edge::rising, {step + settle_delay, droop_end});
    if (settled_edges.size() < 3)
        throw Error(std::to_string(settled_edges.size()) +
                    " rising edges of v(clk_out) from 40 ns after the step to the release, 3 are needed");
    const double settled_period = mean_period(settled_edges);
    const double settled_stretch = 100 * (settled_period / lock_period - 1);
    print_figure(out, "t_settled_ps", settled_period * 1e12);
    print_figure(out, "settled_stretch_pct", settled_stretch);

    // SUPPLY STEP
    const double locked_supply = time_average(supply, locked);
    const double lowest_supply = swing(supply, {step, droop_end}).low;
    print_figure(out, "vdd_step_mv", 1e3 * (locked_supply - lowest_supply));

    // KIT CELL CHAIN
    // The droop's launches run from the supply's arrival within a tenth of the step of its low
    // to 2 ns before the release. One launch resolves the delay of ten cells to a few time steps,
    // so the figure is a mean over every launch in the droop.
    const Trace chain_first = trace(waveform, "v(chain1)");
    const Trace chain_last = trace(waveform, "v(chain11)");
    const Window whole_file{waveform.start(), waveform.end()};
    const auto launches = half_supply_crossings(chain_first, supply, whole_file);
    const auto arrivals = half_supply_crossings(chain_last, supply, whole_file);
    const double step_size = locked_supply - lowest_supply;
    if (!(step_size > 0.01)) throw Error("the supply does not step down after " + format_number(step * 1e9) + " ns");
    double settled = -1;
    for (std::size_t i = 0; i < supply.time.size(); ++i)
        if (supply.time[i] >= step && supply.value[i] <= lowest_supply + 0.1 * step_size) {
            settled = supply.time[i];
            break;
        }
    if (settled < 0) throw Error("the supply never comes within a tenth of the step of its low");
    const ChainDelay locked_chain =
        chain_delay(launches, arrivals, {step - lock_window, step - chain_margin}, "before the step");
    const ChainDelay droop_chain =
        chain_delay(launches, arrivals, {settled, droop_end - chain_margin}, "in the droop");
    const double cell_stretch = 100 * (droop_chain.delay / locked_chain.delay - 1);
    print_figure(out, "chain_delay_ps", locked_chain.delay * 1e12);
    print_figure(out, "chain_droop_delay_ps", droop_chain.delay * 1e12);
    print_figure(out, "chain_launches", locked_chain.launches);
    print_figure(out, "chain_droop_launches", droop_chain.launches);
    print_figure(out, "cell_stretch_pct", cell_stretch);
    if (cell_stretch > 0)
        print_figure(out, "settled_to_cell_ratio", settled_stretch / cell_stretch);
    else
        out << "settled_to_cell_ratio left out: the chain does not slow in the droop\n";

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
