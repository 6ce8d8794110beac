#include "support.hpp"

using namespace measure;
using namespace support;

namespace {

Trace sampled(const Pwl& wave, double step) {
    Trace result;
    for (double t = wave.time.front(); t < wave.time.back(); t += step) {
        result.time.push_back(t);
        result.value.push_back(wave.at(t));
    }
    return result;
}

Trace exact(const Pwl& wave) {
    return {wave.time, wave.value};
}

}  // namespace

int main() {
    Checker checker("signals");

    // CLOCK WITH KNOWN EDGES
    // 800 MHz, 30 % high, 60 ps edges, first rising edge at 1 ns.
    const double period = 1.25e-9;
    const Pwl wave = regular_clock(1e-9, period, 0.3, 20, 60e-12, 0, 1.8, 0, 26e-9);
    const Trace clock = exact(wave);
    const double level = midpoint(clock, whole(clock));
    checker.near(level, 0.9, 1e-12, "midpoint of a 0 to 1.8 V swing");

    const auto rising = edges(clock, level, Edge::rising, whole(clock));
    const auto falling = edges(clock, level, Edge::falling, whole(clock));
    checker.check(rising.size() == 20 && falling.size() == 20, "20 rising and 20 falling edges");
    checker.near(rising[3], 1e-9 + 3 * period, 1e-18, "fourth rising edge time");
    checker.near(falling[3], 1e-9 + 3.3 * period, 1e-18,
                 "fourth falling edge time, not a rising one");
    checker.near(frequency(rising) * 1e-6, 800, 1e-6, "frequency in MHz");
    checker.near(mean_period(falling) * 1e12, 1250, 1e-6, "mean period from falling edges in ps");
    checker.near(100 * duty_cycle(clock, level, whole(clock)), 30, 1e-6, "duty cycle in percent");

    const auto widths = pulses(clock, level, whole(clock));
    checker.check(widths.size() == 39, "39 complete pulses");
    checker.check(widths.front().high, "first pulse is high");
    checker.near(widths[0].width * 1e12, 375, 1e-6, "high pulse width in ps");
    checker.near(widths[1].width * 1e12, 875, 1e-6, "low pulse width in ps");

    // WINDOW AND LEVEL
    const auto windowed = edges(clock, level, Edge::rising, {5e-9, 10e-9});
    checker.check(windowed.size() == 4 && windowed.front() > 5e-9 && windowed.back() < 10e-9,
                  "window keeps the 4 rising edges between 5 and 10 ns");
    const auto high_level = edges(clock, 1.5, Edge::rising, whole(clock));
    checker.near(high_level[0], 1e-9 + 20e-12, 1e-18, "1.5 V is crossed 20 ps after the middle");

    // INVERTED CLOCK
    Trace inverted = clock;
    for (double& v : inverted.value) v = 1.8 - v;
    const auto inverted_rising = edges(inverted, level, Edge::rising, whole(inverted));
    checker.near(inverted_rising[0], falling[0], 1e-18,
                 "inverted clock rises where the clock falls");
    checker.near(100 * duty_cycle(inverted, level, whole(inverted)), 70, 1e-6,
                 "inverted clock is 70 % high");

    // SAMPLED CLOCK
    // 7 ps steps do not fall on the edges, yet a straight edge still interpolates exactly.
    const Trace coarse = sampled(wave, 7e-12);
    const auto coarse_rising = edges(coarse, level, Edge::rising, whole(coarse));
    checker.near(frequency(coarse_rising) * 1e-6, 800, 1e-6, "frequency of the sampled clock");

    // SAMPLE ON THE LEVEL
    Trace touching;
    touching.time = {0, 1, 2, 3, 4};
    touching.value = {0, 0.9, 0.5, 1.8, 0};
    const auto touches = crossings(touching, 0.9, whole(touching));
    checker.check(touches.size() == 4 && touches[0].edge == Edge::rising &&
                      touches[1].edge == Edge::falling && touches[2].edge == Edge::rising,
                  "a sample on the level counts high and edges alternate");

    // UNEQUAL PERIODS IN BOTH ORDERS
    const Spread short_first = period_spread({0, 1.2e-9, 2.5e-9});
    const Spread long_first = period_spread({0, 1.3e-9, 2.5e-9});
    checker.near(short_first.min * 1e12, 1200, 1e-6, "shortest period, short one first");
    checker.near(long_first.min * 1e12, 1200, 1e-6, "shortest period, long one first");
    checker.near(short_first.max * 1e12, 1300, 1e-6, "longest period, short one first");
    checker.near(long_first.max * 1e12, 1300, 1e-6, "longest period, long one first");
    checker.near(long_first.mean * 1e12, 1250, 1e-6, "mean period");

    // PHASE
    const Phase phase({0, 1e-9, 3e-9, 4e-9});
    checker.near(phase.at(0), 0, 1e-12, "phase at the first edge");
    checker.near(phase.at(1e-9), 1, 1e-12, "phase at an edge is its index");
    checker.near(phase.at(2e-9), 1.5, 1e-12, "phase halfway through a long period");
    checker.near(phase.at(4e-9), 3, 1e-12, "phase at the last edge");
    checker.near(mean_frequency(phase, 0.5e-9, 3.5e-9) * 1e-6, 2.0 / 3e-9 * 1e-6, 1e-6,
                 "mean frequency from the phase in MHz");
    const Phase clock_phase(rising);
    checker.near(mean_frequency(clock_phase, 2.1e-9, 20.3e-9) * 1e-6, 800, 1e-6,
                 "mean frequency between two times that are not edges");
    const Phase offset({0.1e-9, 1.1e-9, 2.1e-9});
    const Phase regular_phase({0, 1e-9, 2e-9, 3e-9});
    checker.near(regular_phase.at(1.5e-9) - offset.at(1.5e-9), 0.1, 1e-12,
                 "edge lists 0.1 ns apart differ by 0.1 cycle");

    // TIME AVERAGE
    // Samples are uneven, so a plain mean of the samples would give neither answer.
    Trace hump;
    hump.time = {0, 1, 3, 4};
    hump.value = {0, 2, 2, 0};
    checker.near(time_average(hump, whole(hump)), 1.5, 1e-12, "time average over the whole trace");
    checker.near(time_average(hump, {0.5, 3.5}), 5.5 / 3, 1e-12, "time average between samples");
    checker.throws([&] { time_average(hump, {2, 2}); }, "empty interval gives no average");
    checker.throws([&] { time_average(hump, {1, 5}); }, "interval past the trace fails");

    // TOO LITTLE TO MEASURE
    checker.throws([] { periods({1e-9}); }, "one edge gives no period");
    checker.throws([] { frequency({}); }, "no edge gives no frequency");
    checker.throws([] { Phase({1e-9}); }, "one edge gives no phase");
    checker.throws([] { Phase({1e-9, 1e-9}); }, "edges at one time give no phase");
    checker.throws([&] { phase.at(-1e-12); }, "phase before the first edge fails");
    checker.throws([&] { phase.at(4.001e-9); }, "phase after the last edge fails");
    checker.throws([&] { mean_frequency(phase, 2e-9, 1e-9); }, "reversed interval fails");
    checker.throws([] { spread({}); }, "no values give no mean");
    checker.throws(
        [&] {
            duty_cycle(clock, level, {0, 2e-9});
        },
        "one rising edge gives no duty cycle");
    const Trace flat = exact(constant(0.9, 0, 10e-9));
    checker.throws([&] { midpoint(flat, whole(flat)); }, "a flat trace has no midpoint");
    checker.throws([&] { swing(clock, {30e-9, 40e-9}); }, "a window with no sample fails");

    return checker.finish();
}
