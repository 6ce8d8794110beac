#include "loop_cases.hpp"

#include <algorithm>
#include <cmath>

namespace aclk {

int pick_band(const Tables& tables, double target, double vdd) {
    for (int band = 2; band >= 0; --band)
        if (tables.code_frequency(band, 255, vdd) <= 0.9 * target) return band;
    return -1;
}

double lock_code(const Tables& tables, int band, double target, double vdd) {
    for (int code = 0; code < 255; ++code) {
        double fast = tables.code_frequency(band, code, vdd);
        double slow = tables.code_frequency(band, code + 1, vdd);
        if (fast >= target && target >= slow) return code + (fast - target) / (fast - slow);
    }
    return -1;
}

double gain_counts(const Tables& tables, int band, double code, double vdd) {
    double low = std::clamp(code - 16, 0.0, 223.0);
    double fast = tables.frequency(band, tables.dac_vg(low, vdd), vdd);
    double slow = tables.frequency(band, tables.dac_vg(low + 32, vdd), vdd);
    return (fast - slow) / 32 / reference_hz;
}

int gain_register(double counts) {
    return std::clamp(static_cast<int>(std::lround(counts * 1024)), 1, 255);
}

double model_gain(const Tables& tables, int band, double code, double vdd) {
    double fast = tables.frequency(band, tables.dac_vg(code - 1, vdd), vdd);
    double slow = tables.frequency(band, tables.dac_vg(code + 1, vdd), vdd);
    return (fast - slow) / 2;
}

std::vector<LockPoint> lock_points(const Tables& tables, double vdd) {
    std::vector<LockPoint> points;
    for (int ratio = 8; ratio <= 16; ++ratio) {
        double target = ratio * reference_hz;
        int band = pick_band(tables, target, vdd);
        double code = band < 0 ? -1 : lock_code(tables, band, target, vdd);
        points.push_back({ratio, band, code});
    }
    return points;
}

std::unique_ptr<Model> warm_model(const Tables& tables, const WarmStart& start, const Options& options) {
    auto model = std::make_unique<Model>(tables, options);
    // The reset synchronizer holds the registers for two edges after rst_n rises.
    model->run(4);
    model->write(reg::ratio, static_cast<unsigned>(start.ratio));
    model->write(reg::band, static_cast<unsigned>(start.band));
    model->write(reg::code, static_cast<unsigned>(std::clamp(start.code, 0, 255)));
    model->write(reg::gain, static_cast<unsigned>(start.gain));
    if (start.freeze_max >= 0) model->write(reg::freeze_max, static_cast<unsigned>(start.freeze_max));
    model->write(reg::ctrl, 0x04u | start.mode);
    return model;
}

bool run_until_state(Model& model, unsigned wanted, long limit) {
    for (long cycle = 0; cycle < limit; ++cycle) {
        model.run(1);
        if ((model.state() & 15u) == wanted) return true;
    }
    return false;
}

bool run_until_lock(Model& model, long limit) {
    for (long cycle = 0; cycle < limit; ++cycle) {
        model.run(1);
        if (model.lock()) return true;
    }
    return false;
}

PeriodSpread period_spread(const std::vector<double>& edges, double from, double to) {
    PeriodSpread spread;
    auto begin = std::lower_bound(edges.begin(), edges.end(), from);
    auto end = std::upper_bound(edges.begin(), edges.end(), to);
    if (end - begin < 2) throw Error("periods: fewer than two ring edges in the window");
    spread.min = 1e9;
    for (auto edge = begin + 1; edge != end; ++edge) {
        double period = *edge - *(edge - 1);
        spread.min = std::min(spread.min, period);
        spread.max = std::max(spread.max, period);
        ++spread.count;
    }
    spread.mean = (*(end - 1) - *begin) / static_cast<double>(spread.count);
    return spread;
}

double short_pct(double shortest, double mean) { return std::max(0.0, 100 * (1 - shortest / mean)); }

}  // namespace aclk
