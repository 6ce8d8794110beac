#include "measure.hpp"

#include <iostream>

using namespace measure;

int main(int argc, char** argv) {
    return run_tool("freq", argc, argv,
                    [](const std::vector<std::string>& args, std::ostream& out) {
                        std::vector<std::string> positional;
                        bool have_from = false, have_to = false;
                        double from = 0, to = 0;
                        for (std::size_t i = 0; i < args.size(); ++i) {
                            if (args[i] == "--from" || args[i] == "--to") {
                                if (i + 1 == args.size()) throw Error(args[i] + " needs a time");
                                const double value = parse_number(args[++i]);
                                if (args[i - 1] == "--from") {
                                    from = value;
                                    have_from = true;
                                } else {
                                    to = value;
                                    have_to = true;
                                }
                            } else if (args[i].rfind("--", 0) == 0) {
                                throw Error("unknown option " + args[i]);
                            } else {
                                positional.push_back(args[i]);
                            }
                        }
                        if (positional.size() != 2)
                            throw Error("usage: freq FILE COLUMN [--from T] [--to T]");

                        const Waveform waveform = read_waveform(positional[0]);
                        const Trace clock = trace(waveform, positional[1]);
                        Window window = second_half(clock);
                        if (have_from) window.from = from;
                        if (have_to) window.to = to;
                        if (!(window.to > window.from))
                            throw Error("the window ends before it starts");

                        const double level = midpoint(clock, window);
                        const auto rising = edges(clock, level, Edge::rising, window);
                        if (rising.size() < 2)
                            throw Error(positional[1] + " has " + std::to_string(rising.size()) +
                                        " rising edges in the window, a frequency needs 2");
                        const Spread period = period_spread(rising);

                        print_figure(out, "freq_mhz", 1e-6 / period.mean);
                        print_figure(out, "period_ps", period.mean * 1e12);
                        print_figure(out, "period_min_ps", period.min * 1e12);
                        print_figure(out, "period_max_ps", period.max * 1e12);
                        print_figure(out, "duty_pct", 100 * duty_cycle(clock, level, window));
                        print_figure(out, "edges", static_cast<double>(rising.size()));
                    });
}
