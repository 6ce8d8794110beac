#pragma once

#include <memory>
#include <string>
#include <vector>

#include "aclk_model.hpp"

namespace aclk {

constexpr double reference_hz = 50e6;

// LOCK POINTS
// The band that the band search picks and the fractional code that runs at the target.

int pick_band(const Tables& tables, double target, double vdd);
double lock_code(const Tables& tables, int band, double target, double vdd);  // -1 when out of reach
double gain_counts(const Tables& tables, int band, double code, double vdd);  // K from a 32-code chord
int gain_register(double counts);
double model_gain(const Tables& tables, int band, double code, double vdd);   // Hz per code, two-code chord

struct LockPoint {
    int ratio;
    int band;
    double code;
};
std::vector<LockPoint> lock_points(const Tables& tables, double vdd);  // 400 to 800 MHz in 50 MHz steps

// RUNS

struct WarmStart {
    int ratio = 16;
    int band = 2;
    int code = 128;
    int gain = 64;
    int freeze_max = -1;   // left at its reset value when negative
    unsigned mode = 0;
};

std::unique_ptr<Model> warm_model(const Tables& tables, const WarmStart& start, const Options& options = {});
bool run_until_state(Model& model, unsigned state, long limit);  // runs until the STATE field reads state
bool run_until_lock(Model& model, long limit);

// PERIODS

struct PeriodSpread {
    double mean = 0;
    double min = 0;
    double max = 0;
    long count = 0;
};
PeriodSpread period_spread(const std::vector<double>& edges, double from, double to);
double short_pct(double shortest, double mean);  // 0 when no cycle is short

}  // namespace aclk
