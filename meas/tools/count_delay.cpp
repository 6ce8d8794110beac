#include "measure.hpp"

#include <algorithm>

using namespace measure;

namespace {

// Delay from each ring rising edge to the change of the Gray bus that follows it. Exactly one
// bit must change between one ring edge and the next, so a glitch or a missed count fails the
// measurement instead of skewing the mean. A delay longer than a ring period would pair each
// change with the wrong edge, so it is not measured here.
void count_delay(const std::vector<std::string>& args, std::ostream& out) {
    std::vector<std::string> positional;
    double from = 0, to = 0;
    bool have_from = false, have_to = false;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--from" || args[i] == "--to") {
            if (i + 1 == args.size()) throw Error(args[i] + " needs a time");
            (args[i] == "--from" ? from : to) = parse_number(args[i + 1]);
            (args[i] == "--from" ? have_from : have_to) = true;
            ++i;
        } else if (args[i].rfind("--", 0) == 0) {
            throw Error("unknown option " + args[i]);
        } else {
            positional.push_back(args[i]);
        }
    }
    if (positional.size() < 3 || !have_from || !have_to)
        throw Error("usage: count_delay FILE CLOCK BIT... --from T --to T");
    if (!(to > from)) throw Error("the window ends before it starts");

    const Waveform waveform = read_waveform(positional[0]);
    const Trace clock = trace(waveform, positional[1]);
    const Window window{from, to};
    const auto rising = edges(clock, midpoint(clock, window), Edge::rising, window);
    if (rising.size() < 3)
        throw Error(positional[1] + " has " + std::to_string(rising.size()) + " rising edges in the window, at least 3 are needed");

    // BUS CHANGES
    // Crossings from the first ring edge to a cycle after the last, so the last edge's change
    // is seen as well.
    const double period = (rising.back() - rising.front()) / static_cast<double>(rising.size() - 1);
    const Window bus_window{rising.front(), std::min(rising.back() + period, waveform.end())};
    const std::size_t bits = positional.size() - 2;
    std::vector<std::pair<double, std::size_t>> changes;  // time, bit
    for (std::size_t i = 0; i < bits; ++i) {
        const Trace bit = trace(waveform, positional[i + 2]);
        const Swing range = swing(bit, whole(bit));
        if (range.size() < minimum_swing) throw Error(positional[i + 2] + " never switches");
        for (const auto& crossing : crossings(bit, range.middle(), bus_window)) changes.push_back({crossing.time, i});
    }
    std::sort(changes.begin(), changes.end());

    std::vector<double> delays;
    std::vector<std::vector<double>> by_bit(bits);
    for (std::size_t k = 0; k < rising.size(); ++k) {
        const double next = (k + 1 < rising.size()) ? rising[k + 1] : rising[k] + period;
        const auto at = [&](double t) {
            return std::lower_bound(changes.begin(), changes.end(), std::make_pair(t, std::size_t{0}));
        };
        const auto begin = at(rising[k]);
        const auto end = at(next);
        if (end - begin != 1)
            throw Error("the ring edge at " + format_number(rising[k] * 1e9) + " ns is followed by " +
                        std::to_string(end - begin) + " bus changes before the next, not 1");
        delays.push_back(begin->first - rising[k]);
        by_bit[begin->second].push_back(begin->first - rising[k]);
    }
    const Spread delay = spread(delays);
    print_figure(out, "count_delay_ps", delay.mean * 1e12);
    print_figure(out, "count_delay_min_ps", delay.min * 1e12);
    print_figure(out, "count_delay_max_ps", delay.max * 1e12);
    for (std::size_t i = 0; i < bits; ++i) {
        if (by_bit[i].empty()) throw Error(positional[i + 2] + " does not change in the window");
        print_figure(out, "bit" + std::to_string(i + 1) + "_delay_ps", spread(by_bit[i]).mean * 1e12);
    }
    print_figure(out, "ring_edges", static_cast<double>(rising.size()));
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("count_delay", argc, argv, count_delay);
}
