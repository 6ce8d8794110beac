#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "aclk_model.hpp"
#include "loop_cases.hpp"

using namespace aclk;

namespace {

const double period_s = 1 / reference_hz;

void figure(const std::string& name, double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    std::cout << name << " = " << text << std::endl;
}

void note(const std::string& text) { std::cout << "  " << text << std::endl; }

std::string fixed(double value, int digits = 3) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// LOCKED START
// Warm start at the lock point of a ratio, K from the tables' 32-code chord as the GAIN search
// would measure it, then run until the narrow gear.
struct Locked {
    std::unique_ptr<Model> model;
    bool narrow = false;
    bool lock = false;     // the lock flag, in either gear
    LockPoint point{};
    int gain = 0;
};

Locked locked(const Tables& tables, int ratio, double gain_scale = 1.0, int freeze_max = -1, long limit = 600) {
    Locked result;
    double vdd = tables.vdd;
    double target = ratio * reference_hz;
    int band = pick_band(tables, target, vdd);
    double code = band < 0 ? -1 : lock_code(tables, band, target, vdd);
    if (code < 0) throw Error("ratio " + std::to_string(ratio) + " has no lock code in the tables");
    result.point = {ratio, band, code};
    result.gain = gain_register(gain_counts(tables, band, code, vdd) * gain_scale);
    WarmStart start;
    start.ratio = ratio;
    start.band = band;
    start.code = static_cast<int>(std::lround(code)) + 2;
    start.gain = result.gain;
    start.freeze_max = freeze_max;
    result.model = warm_model(tables, start);
    result.narrow = run_until_state(*result.model, state::locked, limit);
    result.lock = result.model->lock();
    return result;
}

double now(const Model& model) { return model.time(); }

// Mean ring period over the last cycles reference cycles.
double recent_period(const Model& model, long cycles) {
    double to = model.time();
    return period_spread(model.ring_edges(), to - cycles * period_s, to).mean;
}

// COLD START

void cold_start(const Tables& tables) {
    double worst = -1;
    bool all = true;
    for (int ratio = 8; ratio <= 16; ++ratio) {
        Model model(tables);
        model.run(4);
        model.write(reg::ratio, static_cast<unsigned>(ratio));
        bool locked_flag = run_until_lock(model, 750);
        unsigned last_state = model.state() & 15u;
        if (!locked_flag) {
            note("cold start at ratio " + std::to_string(ratio) + ": no lock within 15 us, the sequencer ends in state "
                 + std::to_string(last_state));
            all = false;
            continue;
        }
        double us = (model.reference_edges().back() - Options{}.reset_release) * 1e6;
        note("cold start at ratio " + std::to_string(ratio) + ": lock flag " + fixed(us) + " us after reset release");
        worst = std::max(worst, us);
    }
    if (all) figure("cold_lock_us", worst);
    else note("cold_lock_us is not printed, because a cold start did not lock");
}

// LOCKED ERROR AND SHORTEST CYCLE

void locked_error(const Tables& tables) {
    double worst_error = 0, worst_short = 0;
    bool all = true;
    for (int ratio = 8; ratio <= 16; ++ratio) {
        auto run = locked(tables, ratio);
        if (!run.lock) {
            note("ratio " + std::to_string(ratio) + ": no lock within 600 cycles after the warm start, state "
                 + std::to_string(run.model->state() & 15u));
            all = false;
            continue;
        }
        if (!run.narrow) note("ratio " + std::to_string(ratio) + ": locked in the wide gear, no narrow gear within 600 cycles");
        run.model->run(24);
        double from = now(*run.model);
        run.model->run(1000);
        double to = now(*run.model);
        auto periods = period_spread(run.model->ring_edges(), from, to);
        double phase = phase_at(run.model->ring_edges(), to) - phase_at(run.model->ring_edges(), from);
        double error = 100 * (phase / (ratio * 1000.0) - 1);
        double shortest = short_pct(periods.min, periods.mean);
        note("ratio " + std::to_string(ratio) + " band " + std::to_string(run.point.band) + " code "
             + fixed(run.point.code, 1) + ": mean error " + fixed(error, 4) + " %, shortest cycle "
             + fixed(shortest) + " % under the mean");
        worst_error = std::max(worst_error, std::fabs(error));
        worst_short = std::max(worst_short, shortest);
    }
    if (!all) {
        note("ferr_mean_pct and lock_short_pct are not printed, because a ratio did not lock");
        return;
    }
    figure("ferr_mean_pct", worst_error);
    figure("lock_short_pct", worst_short);
}

// DROOPS
// A disturbance applied to a loop locked in the narrow gear, then released; the figure is the
// shortest cycle from its start to 400 cycles after its release, against the locked mean.
double droop_short(Locked& run, const std::function<void(Model&, double)>& apply, long hold_cycles, long settle = 400) {
    Model& model = *run.model;
    model.run(40);
    double mean = recent_period(model, 32);
    double start = now(model);
    apply(model, start);
    model.run(hold_cycles + settle);
    auto periods = period_spread(model.ring_edges(), start, now(model));
    return short_pct(periods.min, mean);
}

void frequency_droops(const Tables& tables) {
    double worst = 0;
    int misses = 0, cases = 0;
    for (int ratio : {8, 12, 16}) {
        for (double drop : {2.5, 3.0, 4.0, 6.0, 8.0}) {
            for (long length : {5L, 10L, 40L, 100L}) {
                auto run = locked(tables, ratio);
                ++cases;
                if (!run.lock) {
                    note("R1 ratio " + std::to_string(ratio) + ": no lock, case not run");
                    ++misses;
                    continue;
                }
                double shortest = droop_short(run, [&](Model& model, double start) {
                    double edge = 1e-9;
                    auto& factor = model.slowdown();
                    factor.add(start, 1.0);
                    factor.add(start + edge, 1 - drop / 100);
                    factor.add(start + length * period_s, 1 - drop / 100);
                    factor.add(start + length * period_s + edge, 1.0);
                }, length);
                worst = std::max(worst, shortest);
                if (shortest > 1.0) {
                    ++misses;
                    note("R1 miss: ratio " + std::to_string(ratio) + ", " + fixed(drop, 1) + " % for "
                         + std::to_string(length) + " cycles: a cycle " + fixed(shortest) + " % short");
                }
            }
        }
    }
    note("R1 droop sweep: " + std::to_string(cases - misses) + " of " + std::to_string(cases) + " cases keep every cycle within 1 %");
    figure("r1_short_pct", worst);
    figure("r1_misses", misses);
}

void supply_droops(const Tables& tables) {
    double worst = 0;
    for (int ratio : {8, 12, 16}) {
        for (long length : {24L, 64L, 100L, 200L}) {
            auto run = locked(tables, ratio);
            if (!run.lock) {
                note("D2 ratio " + std::to_string(ratio) + ": no lock, case not run");
                worst = std::max(worst, 100.0);
                continue;
            }
            double shortest = droop_short(run, [&](Model& model, double start) {
                auto& supply = model.supply();
                double vdd = model.tables().vdd;
                supply.add(start, vdd);
                supply.add(start + 1e-9, vdd - 0.09);
                supply.add(start + length * period_s, vdd - 0.09);
                supply.add(start + length * period_s + 1e-9, vdd);
            }, length);
            note("D2 ratio " + std::to_string(ratio) + ", 90 mV held " + std::to_string(length) + " cycles: shortest cycle "
                 + fixed(shortest) + " % under the mean");
            worst = std::max(worst, shortest);
        }
        // Sags just under the freeze threshold: the deepest supply step that leaves the droop flag
        // low, found by halving, is applied at 0.9 of its depth, held 200 cycles and released in 1 ns.
        auto sag = [&](double depth, long hold) {
            auto run = locked(tables, ratio);
            if (!run.lock) return std::pair<bool, double>{false, 0.0};
            run.model->read(reg::status);
            run.model->write(reg::ctrl, 0x08);
            double shortest = droop_short(run, [&](Model& model, double start) {
                auto& supply = model.supply();
                double vdd = model.tables().vdd;
                supply.add(start, vdd);
                supply.add(start + 1e-9, vdd - depth);
                supply.add(start + hold * period_s, vdd - depth);
                supply.add(start + hold * period_s + 1e-9, vdd);
            }, hold);
            bool fired = run.model->read(reg::status) & status::droop;
            return std::pair<bool, double>{fired, shortest};
        };
        double low = 0, high = 0.09;
        if (!sag(high, 40).first) {
            note("D2 ratio " + std::to_string(ratio) + ": a 90 mV step does not fire the freeze, no sag case");
            continue;
        }
        for (int step = 0; step < 6; ++step) {
            double middle = 0.5 * (low + high);
            if (sag(middle, 40).first) high = middle;
            else low = middle;
        }
        auto [fired, shortest] = sag(0.9 * low, 200);
        note("D2 ratio " + std::to_string(ratio) + ", sag of " + fixed(0.9 * low * 1000, 1) + " mV (freeze from about "
             + fixed(high * 1000, 1) + " mV): shortest cycle " + fixed(shortest) + " % under the mean"
             + (fired ? ", the freeze fired" : ""));
        worst = std::max(worst, shortest);
    }
    figure("droop_release_short_pct", worst);
}

// RELOCK
// Time from the RATIO write until every 16-cycle mean frequency stays within 0.5 % of the new
// target, over 500 cycles; 99 when it never does.
double settle_time(Model& model, int ratio, double written, double* first_in = nullptr) {
    const auto& references = model.reference_edges();
    const auto& edges = model.ring_edges();
    double last_out = written;
    if (first_in) *first_in = -1;
    for (std::size_t k = 16; k < references.size(); ++k) {
        if (references[k - 16] < written) continue;
        double cycles = phase_at(edges, references[k]) - phase_at(edges, references[k - 16]);
        bool out = std::fabs(cycles / (16.0 * ratio) - 1) > 0.005;
        if (out) last_out = references[k];
        if (!out && first_in && *first_in < 0) *first_in = references[k] - written;
    }
    return last_out - written;
}

// Largest 16-cycle mean error over the last cycles reference cycles, in percent.
double recent_error16(const Model& model, int ratio, long cycles) {
    const auto& references = model.reference_edges();
    double worst = 0;
    for (std::size_t k = references.size() - static_cast<std::size_t>(cycles); k < references.size(); ++k) {
        double count = phase_at(model.ring_edges(), references[k]) - phase_at(model.ring_edges(), references[k - 16]);
        worst = std::max(worst, 100 * std::fabs(count / (16.0 * ratio) - 1));
    }
    return worst;
}

void relock(const Tables& tables) {
    double worst = 0;
    int cases = 0, within = 0;
    for (int ratio = 8; ratio <= 16; ++ratio) {
        for (int step : {-1, 1}) {
            int next = ratio + step;
            if (next < 8 || next > 16) continue;
            int band = pick_band(tables, ratio * reference_hz, tables.vdd);
            if (band != pick_band(tables, next * reference_hz, tables.vdd)) continue;
            for (double scale : {0.9, 1.1}) {
                auto run = locked(tables, ratio, scale);
                ++cases;
                if (!run.lock) {
                    note("R2 ratio " + std::to_string(ratio) + ": no lock, case not run");
                    worst = std::max(worst, 99.0);
                    continue;
                }
                run.model->run(40);
                double before = recent_error16(*run.model, ratio, 24);
                double written = now(*run.model);
                run.model->write(reg::ratio, static_cast<unsigned>(next));
                run.model->run(500);
                double first = 0;
                double us = settle_time(*run.model, next, written, &first) * 1e6;
                if (us > 8) us = 99;  // never settled
                worst = std::max(worst, us);
                if (us <= 1.5) ++within;
                note("R2 ratio " + std::to_string(ratio) + " to " + std::to_string(next) + ", K x" + fixed(scale, 1)
                     + ": within 0.5 % from " + fixed(us) + " us on (first at " + fixed(first * 1e6) + " us); 16-cycle error up to "
                     + fixed(before, 2) + " % before the change");
            }
        }
    }
    note("R2 relock sweep (K off by 10 %; the ratio feed-forward is the logic's): " + std::to_string(within) + " of "
         + std::to_string(cases) + " within 1.5 us");
    figure("relock_us", worst);
}

void band_change(const Tables& tables) {
    // The nearest pair of ratios whose lock points lie in different bands.
    int from = -1, to = -1;
    for (int ratio = 8; ratio < 16 && from < 0; ++ratio)
        if (pick_band(tables, ratio * reference_hz, tables.vdd) != pick_band(tables, (ratio + 1) * reference_hz, tables.vdd)) {
            from = ratio;
            to = ratio + 1;
        }
    if (from < 0) {
        from = 8;
        to = 16;
    }
    double worst = 0;
    for (auto [a, b] : {std::pair{from, to}, std::pair{to, from}}) {
        auto run = locked(tables, a);
        if (!run.lock) {
            worst = 99;
            continue;
        }
        run.model->run(40);
        double written = now(*run.model);
        run.model->write(reg::ratio, static_cast<unsigned>(b));
        run.model->run(500);
        double us = settle_time(*run.model, b, written) * 1e6;
        if (us > 8) us = 99;
        note("case 4, ratio " + std::to_string(a) + " to " + std::to_string(b) + " (band "
             + std::to_string(pick_band(tables, a * reference_hz, tables.vdd)) + " to "
             + std::to_string(pick_band(tables, b * reference_hz, tables.vdd)) + "): within 0.5 % after " + fixed(us)
             + " us, band " + std::to_string(run.model->band()));
        worst = std::max(worst, us);
    }
    figure("band_change_relock_us", worst);
}

// REFERENCE GAPS

void reference_gaps(const Tables& tables) {
    double worst = 0;
    int misses = 0, cases = 0;
    for (int ratio : {8, 12, 16}) {
        for (double gap : {1.0, 1.5, 2.0, 3.0, 5.0, 10.5, 20.0, 40.25, 60.0}) {
            auto run = locked(tables, ratio);
            ++cases;
            if (!run.lock) {
                ++misses;
                continue;
            }
            Model& model = *run.model;
            model.run(40);
            double mean = recent_period(model, 32);
            double start = now(model);
            long first = model.reference_edge();
            long whole = static_cast<long>(std::floor(gap));
            model.reference().remove(first, whole);
            if (gap > whole) model.reference().shift_from(first + whole, (gap - whole) * period_s);
            model.run(whole + 500);
            auto periods = period_spread(model.ring_edges(), start, now(model));
            double shortest = short_pct(periods.min, mean);
            worst = std::max(worst, shortest);
            if (shortest > 1.0) {
                ++misses;
                note("R5 miss: ratio " + std::to_string(ratio) + ", gap of " + fixed(gap, 2) + " periods: a cycle "
                     + fixed(shortest) + " % short, lock " + std::to_string(model.lock()));
            }
        }
    }
    note("R5 reference gaps: " + std::to_string(cases - misses) + " of " + std::to_string(cases)
         + " keep every cycle within 1 %");
    figure("gap_short_pct", worst);
    figure("gap_misses", misses);
}

// LASTING STEP

void lasting_step(const Tables& tables) {
    double worst_error = 0, worst_short = 0;
    for (int ratio : {8, 12, 16}) {
        auto run = locked(tables, ratio);
        if (!run.lock) {
            worst_error = 99;
            continue;
        }
        Model& model = *run.model;
        model.run(40);
        double mean = recent_period(model, 32);
        double start = now(model);
        double vdd = tables.vdd;
        model.supply().add(start, vdd);
        model.supply().add(start + 1e-9, vdd - 0.09);
        model.run(800);
        auto periods = period_spread(model.ring_edges(), start, now(model));
        double error = 100 * std::fabs(recent_period(model, 64) / (1 / (ratio * reference_hz)) - 1);
        double shortest = short_pct(periods.min, mean);
        note("S1 ratio " + std::to_string(ratio) + ", lasting 90 mV step: error over the last 64 of 800 cycles "
             + fixed(error, 3) + " %, shortest cycle " + fixed(shortest) + " %, lock " + std::to_string(model.lock()));
        worst_error = std::max(worst_error, error);
        worst_short = std::max(worst_short, shortest);
    }
    figure("step_error_pct", worst_error);
    figure("step_short_pct", worst_short);
}

// SUPPLY RAMP
// Calibrated at 1.71, 1.80 or 1.89 V, then the supply ramps to both ends of the range and back
// at 0.1 mV a reference cycle.

void supply_ramp(const Tables& tables) {
    int losses = 0;
    double worst_error = 0;
    for (double calibration : {1.71, 1.80, 1.89}) {
        for (int ratio : {8, 16}) {
            double target = ratio * reference_hz;
            int band = pick_band(tables, target, calibration);
            double code = band < 0 ? -1 : lock_code(tables, band, target, calibration);
            if (code < 0) {
                note("case 2: ratio " + std::to_string(ratio) + " has no lock code at " + fixed(calibration, 2) + " V");
                ++losses;
                continue;
            }
            WarmStart start;
            start.ratio = ratio;
            start.band = band;
            start.code = static_cast<int>(std::lround(code));
            start.gain = gain_register(gain_counts(tables, band, code, calibration));
            auto model = warm_model(tables, start);
            model->supply().set(calibration);
            if (!run_until_state(*model, state::locked, 600)) {
                note("case 2: no narrow gear at " + fixed(calibration, 2) + " V, ratio " + std::to_string(ratio));
                ++losses;
                continue;
            }
            model->run(20);
            double t = now(*model);
            auto& supply = model->supply();
            supply.add(t, calibration);
            double low = 1.71, high = 1.89;
            t += (calibration - low) / 0.0001 * period_s;
            supply.add(t, low);
            t += (high - low) / 0.0001 * period_s;
            supply.add(t, high);
            t += (high - calibration) / 0.0001 * period_s;
            supply.add(t, calibration);
            bool held = true;
            double error = 0;
            while (now(*model) < t + 10 * period_s) {
                model->run(1);
                held = held && model->lock();
            }
            const auto& references = model->reference_edges();
            for (std::size_t k = references.size() - 1; k >= 16 && references[k - 16] > t - 360 * period_s * 2; --k) {
                double cycles = phase_at(model->ring_edges(), references[k]) - phase_at(model->ring_edges(), references[k - 16]);
                error = std::max(error, std::fabs(cycles / (16.0 * ratio) - 1) * 100);
            }
            if (!held) ++losses;
            worst_error = std::max(worst_error, error);
            note("case 2: calibrated at " + fixed(calibration, 2) + " V, ratio " + std::to_string(ratio) + ": lock "
                 + (held ? "held" : "lost") + " over the ramp, code " + std::to_string(model->code()));
        }
    }
    figure("ramp_lock_losses", losses);
}

// DROOPS AFTER LOCK
// 90 mV held 24 cycles, starting 0 to 40 cycles after the lock flag, after a warm start and after
// a ratio change.

void early_droops(const Tables& tables) {
    double worst = 0;
    for (int ratio : {8, 16}) {
        for (bool after_change : {false, true}) {
            for (long delay : {0L, 5L, 10L, 20L, 30L, 40L}) {
                double target = ratio * reference_hz;
                int band = pick_band(tables, target, tables.vdd);
                double code = lock_code(tables, band, target, tables.vdd);
                WarmStart start;
                start.ratio = after_change ? (ratio == 16 ? 15 : 9) : ratio;
                start.band = band;
                start.code = static_cast<int>(std::lround(code)) + 2;
                start.gain = gain_register(gain_counts(tables, band, code, tables.vdd));
                auto model = warm_model(tables, start);
                if (after_change) {
                    if (!run_until_state(*model, state::locked, 600)) continue;
                    model->run(20);
                    model->write(reg::ratio, static_cast<unsigned>(ratio));
                    model->run(3);
                }
                if (!run_until_lock(*model, 600)) {
                    note("case 3: no lock, ratio " + std::to_string(ratio));
                    worst = 99;
                    continue;
                }
                model->run(delay);
                double mean = 1 / target;
                double begin = now(*model);
                double vdd = tables.vdd;
                model->supply().add(begin, vdd);
                model->supply().add(begin + 1e-9, vdd - 0.09);
                model->supply().add(begin + 24 * period_s, vdd - 0.09);
                model->supply().add(begin + 24 * period_s + 1e-9, vdd);
                model->run(24 + 400);
                auto periods = period_spread(model->ring_edges(), begin, now(*model));
                double shortest = short_pct(periods.min, mean);
                if (shortest > 1.0)
                    note("case 3 miss: ratio " + std::to_string(ratio) + (after_change ? " after a ratio change" : " after a warm start")
                         + ", droop " + std::to_string(delay) + " cycles after the lock flag: a cycle " + fixed(shortest) + " % short");
                worst = std::max(worst, shortest);
            }
        }
    }
    figure("early_droop_short_pct", worst);
}

// BANDWIDTH
// Narrow gear: the reference's phase is modulated and the ring's phase at the nominal edge times
// fitted at the modulation frequency. Wide gear: the response to a phase step of the reference
// in ACQUIRE, up to the gear change, against a run without the step, transformed.

double crossing(const std::vector<double>& frequency, const std::vector<double>& magnitude) {
    for (std::size_t i = 1; i < frequency.size(); ++i)
        if (magnitude[i] < std::sqrt(0.5) && magnitude[i - 1] >= std::sqrt(0.5)) {
            double a = std::log(frequency[i - 1]), b = std::log(frequency[i]);
            double fraction = (magnitude[i - 1] - std::sqrt(0.5)) / (magnitude[i - 1] - magnitude[i]);
            return std::exp(a + fraction * (b - a));
        }
    return -1;
}

double narrow_bandwidth(const Tables& tables, int ratio) {
    std::vector<double> frequencies, magnitudes;
    for (double fm : {0.1e6, 0.2e6, 0.3e6, 0.4e6, 0.5e6, 0.6e6, 0.7e6, 0.85e6, 1.0e6, 1.3e6, 1.7e6}) {
        // FREEZE_MAX = 0 keeps the freeze out, so the modulation can be large enough that the count's
        // quantization does not set the gain, and the filter is what is measured.
        auto run = locked(tables, ratio, 1.0, 0);
        if (!run.narrow) {
            note("bw ratio " + std::to_string(ratio) + ": no narrow gear within 600 cycles");
            return -1;
        }
        Model& model = *run.model;
        model.run(40);
        // Three counts of phase, well above the count's one-count quantization.
        const double counts = 3.0;
        double amplitude = counts / (ratio * reference_hz);
        model.read(reg::status);
        model.write(reg::ctrl, 0x08);
        model.run(2);
        long first = model.reference_edge();
        model.reference().modulate(amplitude, fm, first);
        long per = static_cast<long>(std::lround(reference_hz / fm));
        long settle = std::max(2 * per, 100L), measure = std::max(4 * per, 200L);
        measure = (measure / per) * per;
        model.run(settle);
        long begin = model.reference_edge();
        model.run(measure);
        std::complex<double> sum = 0;
        double mean_slope = 0;
        const auto& edges = model.ring_edges();
        double base = model.reference().nominal(begin);
        double phase0 = phase_at(edges, base);
        double phase1 = phase_at(edges, model.reference().nominal(begin + measure));
        mean_slope = (phase1 - phase0) / measure;
        for (long k = 0; k < measure; ++k) {
            double t = model.reference().nominal(begin + k);
            double theta = phase_at(edges, t) - phase0 - mean_slope * k;
            double angle = 2 * M_PI * fm * (t - model.reference().nominal(first));
            sum += theta * std::exp(std::complex<double>(0, -angle));
        }
        double magnitude = 2 * std::abs(sum) / measure / counts;
        if ((model.state() & 15u) != state::locked)
            note("bw ratio " + std::to_string(ratio) + " at " + fixed(fm / 1e6, 2) + " MHz: the loop left the narrow gear");
        if (model.read(reg::status) & status::droop)
            note("bw ratio " + std::to_string(ratio) + " at " + fixed(fm / 1e6, 2) + " MHz: the freeze fired");
        frequencies.push_back(fm);
        magnitudes.push_back(magnitude);
    }
    std::string text = "narrow gear ratio " + std::to_string(ratio) + ", |H|:";
    for (std::size_t i = 0; i < frequencies.size(); ++i) text += " " + fixed(frequencies[i] / 1e6, 2) + ":" + fixed(magnitudes[i], 2);
    note(text);
    return crossing(frequencies, magnitudes);
}

double wide_bandwidth(const Tables& tables, int ratio) {
    double target = ratio * reference_hz;
    int band = pick_band(tables, target, tables.vdd);
    double code = lock_code(tables, band, target, tables.vdd);
    // Steps of one count either way, the counter's resolution, averaged over 16 start phases.
    // The lock flag comes during the response and arms the freeze. A late step of 2 counts
    // leaves e at -2, the loop pays it back by running slow, and with the count's quantization
    // and the overshoot the pay-back reads as a rise of 3 within the window, the freeze's own
    // rule. It froze the step at N = 8 at ss_hot.
    const double step_counts = 1;
    // Each step run is paired with a run from the same start without the step, and the response
    // is their difference, so the warm start's own settling drops out.
    auto prepared = [&](double offset) {
        WarmStart start;
        start.ratio = ratio;
        start.band = band;
        start.code = static_cast<int>(std::lround(code));
        start.gain = gain_register(gain_counts(tables, band, code, tables.vdd));
        Options options;
        options.start_phase = offset;
        auto model = warm_model(tables, start, options);
        if (!run_until_state(*model, state::acquire, 200)) return std::unique_ptr<Model>();
        model->read(reg::status);
        model->write(reg::ctrl, 0x08);
        model->run(3);
        return model;
    };
    std::vector<double> average;
    int runs = 0;
    for (double sign : {1.0, -1.0}) {
        for (int phase = 0; phase < 16; ++phase) {
            double offset = phase / 16.0;
            auto model = prepared(offset);
            auto control = prepared(offset);
            if (!model || !control) return -1;
            long step_edge = model->reference_edge();
            model->reference().shift_from(step_edge, sign * step_counts / target);
            std::vector<double> response;
            bool recording = true;
            for (long k = 0; k < 120; ++k) {
                model->run(1);
                control->run(1);
                if ((model->state() & 15u) == state::locked) break;
                if ((control->state() & 15u) == state::locked) recording = false;
                double t = model->reference().nominal(step_edge + k);
                if (recording)
                    response.push_back((phase_at(model->ring_edges(), t) - phase_at(control->ring_edges(), t)) / (sign * step_counts));
            }
            if (model->read(reg::status) & status::droop) {
                note("bw ratio " + std::to_string(ratio) + ": the phase step of " + fixed(sign * step_counts, 1)
                     + " counts fired the freeze at start phase " + fixed(offset, 3));
                return -1;
            }
            if (average.empty()) average.assign(response.size(), 0.0);
            average.resize(std::min(average.size(), response.size()));
            for (std::size_t k = 0; k < average.size(); ++k) average[k] += response[k];
            ++runs;
        }
    }
    for (auto& value : average) value /= runs;
    if (average.size() < 16) return -1;
    // The step response is held at its last value past the record.
    std::vector<double> frequencies, magnitudes;
    for (double fm = 0.1e6; fm <= 8e6; fm *= 1.1) {
        std::complex<double> sum = 0;
        double previous = 0;
        for (std::size_t k = 0; k < average.size(); ++k) {
            sum += (average[k] - previous) * std::exp(std::complex<double>(0, -2 * M_PI * fm * period_s * (k + 1)));
            previous = average[k];
        }
        frequencies.push_back(fm);
        magnitudes.push_back(std::abs(sum));
    }
    note("wide gear ratio " + std::to_string(ratio) + ": step response over " + std::to_string(average.size())
         + " cycles before the gear change, final value " + fixed(average.back(), 2));
    return crossing(frequencies, magnitudes);
}

void bandwidths(const Tables& tables) {
    double narrow_worst = -1, narrow_distance = -1, wide_worst = -1;
    bool narrow_ok = true, wide_ok = true;
    for (int ratio : {8, 12, 16}) {
        double narrow = narrow_bandwidth(tables, ratio);
        double wide = wide_bandwidth(tables, ratio);
        note("ratio " + std::to_string(ratio) + ": narrow " + fixed(narrow / 1e6) + " MHz, wide " + fixed(wide / 1e6) + " MHz");
        if (narrow < 0) narrow_ok = false;
        if (wide < 0) wide_ok = false;
        if (narrow > 0 && std::fabs(narrow - 0.5e6) > narrow_distance) {
            narrow_distance = std::fabs(narrow - 0.5e6);
            narrow_worst = narrow;
        }
        wide_worst = std::max(wide_worst, wide);
    }
    if (narrow_ok) figure("bw_narrow_mhz", narrow_worst / 1e6);
    else note("bw_narrow_mhz is not printed: no -3 dB point was found at some ratio");
    if (wide_ok) figure("bw_wide_mhz", wide_worst / 1e6);
    else note("bw_wide_mhz is not printed: no -3 dB point was found at some ratio");
}

// GAIN AGAINST CHORDS
// Rows "band code freq_hz" measured on transistors in pairs, code - 1 and code + 1.

void chords(const Tables& tables, const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    std::string line;
    std::getline(in, line);
    if (line != "band code freq_hz") throw Error(path + ": header is not 'band code freq_hz'");
    std::map<std::pair<int, int>, double> measured;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        int band = 0, code = 0;
        double f = 0;
        if (!(fields >> band >> code >> f) || !(f > 0)) throw Error(path + ": '" + line + "' is not 'band code freq_hz'");
        measured[{band, code}] = f;
    }
    // The lock points that the block runs measured chords at, as the runs rounded them.
    std::string folder = path.substr(0, path.find_last_of('/'));
    std::ifstream points_in(folder + "/lockpoints.txt");
    if (!points_in) throw Error("cannot read " + folder + "/lockpoints.txt");
    std::getline(points_in, line);
    if (line != "ratio band code") throw Error(folder + "/lockpoints.txt: header is not 'ratio band code'");
    std::vector<LockPoint> points;
    while (std::getline(points_in, line)) {
        std::istringstream fields(line);
        LockPoint point{};
        if (!(fields >> point.ratio >> point.band >> point.code)) throw Error("lockpoints.txt: '" + line + "' is garbled");
        points.push_back(point);
    }
    double worst = 0;
    int count = 0, missing = 0;
    for (const auto& point : points) {
        if (point.code < 0) continue;
        int centre = static_cast<int>(point.code + 0.5);
        auto fast = measured.find({point.band, centre - 1});
        auto slow = measured.find({point.band, centre + 1});
        if (fast == measured.end() || slow == measured.end()) {
            note("ratio " + std::to_string(point.ratio) + " band " + std::to_string(point.band) + " code "
                 + std::to_string(centre) + ": the transistor run gave no frequency at code "
                 + std::to_string(fast == measured.end() ? centre - 1 : centre + 1));
            ++missing;
            continue;
        }
        note("ratio " + std::to_string(point.ratio) + " band " + std::to_string(point.band) + " code "
             + std::to_string(centre - 1) + ": model " + fixed(tables.code_frequency(point.band, centre - 1, tables.vdd) / 1e6, 1)
             + " MHz, transistors " + fixed(fast->second / 1e6, 1) + " MHz");
        double chord = (fast->second - slow->second) / 2;
        double gain = model_gain(tables, point.band, centre, tables.vdd);
        double error = 100 * std::fabs(gain / chord - 1);
        note("ratio " + std::to_string(point.ratio) + " band " + std::to_string(point.band) + " code " + std::to_string(centre)
             + ": model " + fixed(gain / 1e6, 3) + " MHz a code, transistors " + fixed(chord / 1e6, 3) + " MHz a code ("
             + fixed(100 * chord / tables.code_frequency(point.band, centre, tables.vdd), 2) + " % of f), "
             + fixed(error, 1) + " % apart");
        worst = std::max(worst, error);
        ++count;
    }
    if (missing > 0 || count == 0) {
        note("gain_error_pct is not printed: " + std::to_string(missing) + " chords have no transistor frequency");
        return;
    }
    figure("gain_error_pct", worst);
}

// COLD START TRACE
// One cold start at a ratio, a line a reference cycle, run on for a while past the lock flag.

const char* state_name(unsigned code) {
    static const char* const names[16] = {"RESET", "BIAS", "BAND", "DAC", "GAIN", "ACQUIRE", "LOCKED", "HOLD",
                                          "STOPPED", "RING_STOP", "RING_START", "DISCARD", "FAIL", "FEED", "LOST", "15"};
    return names[code & 15u];
}

int selected_band(unsigned sel) {
    for (int band = 0; band < 3; ++band)
        if (sel == (1u << band)) return band;
    return -1;
}

// Mean frequency of the ring edges inside (from, to], 0 with fewer than two.
double window_frequency(const std::vector<double>& edges, double from, double to) {
    auto begin = std::upper_bound(edges.begin(), edges.end(), from);
    auto end = std::upper_bound(edges.begin(), edges.end(), to);
    if (end - begin < 2) return 0;
    return static_cast<double>(end - begin - 1) / (*(end - 1) - *begin);
}

void cold_trace(const Tables& tables, int ratio, const std::string& path) {
    if (ratio < 8 || ratio > 16) throw Error("the ratio must be 8 to 16");
    const long after_lock = 200;
    Model model(tables);
    model.run(4);
    model.write(reg::ratio, static_cast<unsigned>(ratio));
    bool locked_flag = run_until_lock(model, 750);
    double lock_time = model.reference_edges().back();
    model.run(after_lock);

    std::ofstream out(path);
    if (!out) throw Error("cannot write " + path);
    out << "time_us state band code vg lock edges freq_mhz\n";
    const auto& cycles = model.cycles();
    for (std::size_t k = 1; k < cycles.size(); ++k) {
        const Cycle& cycle = cycles[k];
        double f = window_frequency(model.ring_edges(), cycles[k - 1].time, cycle.time);
        out << fixed((cycle.time - Options{}.reset_release) * 1e6, 4) << " " << state_name(cycle.state) << " "
            << selected_band(cycle.sel) << " " << cycle.code << " " << fixed(cycle.vg, 4) << " " << cycle.lock << " "
            << cycle.ring_edges << " " << fixed(f / 1e6, 3) << "\n";
    }
    out.close();
    if (!out) throw Error("cannot write " + path);

    if (!locked_flag)
        throw Error("no lock flag within 15 us at ratio " + std::to_string(ratio) + ", the sequencer ends in state "
                    + state_name(model.state()) + " (trace in " + path + ")");
    double last = model.time();
    double mean = period_spread(model.ring_edges(), last - 64 * period_s, last).mean;
    figure("cold_lock_us", (lock_time - Options{}.reset_release) * 1e6);
    figure("band", model.band());
    figure("code", model.code());
    figure("ferr_last64_pct", 100 * (1 / (mean * ratio * reference_hz) - 1));
}

// COMMANDS

void lock_point_table(const Tables& tables) {
    std::cout << "ratio band code\n";
    for (const auto& point : lock_points(tables, tables.vdd))
        std::cout << point.ratio << " " << point.band << " " << fixed(point.code, 2) << "\n";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 3) throw Error("usage: aclk_model cases|chords|lockpoints|frequency|coldstart TABLES ...");
        std::string command = argv[1];
        Tables tables = Tables::load(argv[2]);
        if (command == "lockpoints") {
            lock_point_table(tables);
        } else if (command == "chords") {
            if (argc != 3) throw Error("usage: aclk_model chords TABLES");
            chords(tables, std::string(argv[2]) + "/chords.txt");
        } else if (command == "frequency") {
            if (argc != 5) throw Error("usage: aclk_model frequency TABLES BAND CODE");
            std::cout << fixed(tables.code_frequency(std::stoi(argv[3]), std::stoi(argv[4]), tables.vdd), 0) << "\n";
        } else if (command == "coldstart") {
            if (argc != 5) throw Error("usage: aclk_model coldstart TABLES RATIO TRACE");
            std::size_t used = 0;
            int ratio = std::stoi(argv[3], &used);
            if (used != std::string(argv[3]).size()) throw Error(std::string("ratio '") + argv[3] + "' is not a number");
            cold_trace(tables, ratio, argv[4]);
        } else if (command == "cases") {
            std::vector<std::string> wanted(argv + 3, argv + argc);
            auto on = [&](const std::string& name) {
                return wanted.empty() || std::find(wanted.begin(), wanted.end(), name) != wanted.end();
            };
            if (on("cold")) cold_start(tables);
            if (on("locked")) locked_error(tables);
            if (on("bandwidth")) bandwidths(tables);
            if (on("relock")) relock(tables);
            if (on("bandchange")) band_change(tables);
            if (on("r1")) frequency_droops(tables);
            if (on("d2")) supply_droops(tables);
            if (on("early")) early_droops(tables);
            if (on("gaps")) reference_gaps(tables);
            if (on("step")) lasting_step(tables);
            if (on("ramp")) supply_ramp(tables);
        } else {
            throw Error("unknown command " + command);
        }
    } catch (const std::exception& error) {
        std::cerr << "aclk_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
