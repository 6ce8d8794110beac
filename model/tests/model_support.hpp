#pragma once

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>

#include "aclk_model.hpp"

namespace test {

inline int failures = 0;

inline void check(bool condition, const std::string& what) {
    std::printf("%s %s\n", condition ? "ok  " : "FAIL", what.c_str());
    if (!condition) ++failures;
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
    check(std::fabs(value - expected) <= tolerance,
          what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

inline void throws(const std::function<void()>& action, const std::string& what) {
    bool thrown = false;
    try {
        action();
    } catch (const aclk::Error& error) {
        thrown = true;
        std::printf("     (%s)\n", error.what());
    }
    check(thrown, what);
}

// A linear ring: 800 MHz at code 128 in band 2 and 2 MHz a code, slower as the code rises.
// Bands 1 and 0 run at 5/7 and 3/7 of band 2. A supply 90 mV higher runs 9 % faster.
constexpr double hz_per_code = 2e6;

inline double linear_vg(int code) { return 0.4 + 0.003 * code; }

inline void write_tables(const std::string& folder) {
    std::ofstream params(folder + "/params.txt");
    params << "vdd filter_tau_s rail_tau_s ring_tau_s\n1.8 3e-9 0.5e-9 0\n";
    std::ofstream dac(folder + "/dac.txt");
    dac << "vdd code vg\n";
    for (double vdd : {1.71, 1.8, 1.89})
        for (int code = 0; code < 256; ++code) dac << vdd << " " << code << " " << linear_vg(code) << "\n";
    std::ofstream tuning(folder + "/tuning.txt");
    tuning.precision(12);
    tuning << "band vdd vg freq_hz\n";
    const double scale[3] = {3.0 / 7.0, 5.0 / 7.0, 1.0};
    for (int band = 0; band < 3; ++band)
        for (double vdd : {1.71, 1.8, 1.89})
            for (int code = -20; code <= 280; code += 20) {
                double f = (800e6 + (128 - code) * hz_per_code) * scale[band] * (1 + (vdd - 1.8));
                tuning << band << " " << vdd << " " << linear_vg(code) << " " << f << "\n";
            }
}

// Waits out the reset synchronizer, then writes the presets and the warm start.
inline void warm_start(aclk::Model& model, int ratio, int band, int code, int gain, unsigned mode = 0) {
    model.run(4);
    model.write(aclk::reg::ratio, ratio);
    model.write(aclk::reg::band, band);
    model.write(aclk::reg::code, code);
    model.write(aclk::reg::gain, gain);
    model.write(aclk::reg::ctrl, 0x04 | mode);
}

}  // namespace test
