#pragma once

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "aclk_model.hpp"

namespace bench {

// RING DESCRIPTION
// Band 0 is the 7-stage band, 1 the 5-stage and 2 the 3-stage, as in the BAND register. A ring
// is typed in from named runs, or taken from the tables that the model bench measured.
struct Ring {
    std::string name;
    std::string corner;
    std::vector<std::string> runs;   // where each figure comes from
    double vdd = 0;
    double vg_code0 = 0, vg_code255 = 0;
    double filter_tau = 0, rail_tau = 0;
    double droop_90mv = 0;           // relative slow-down for 90 mV
    std::vector<int> codes;
    std::vector<double> frequency[3];  // Hz, at each code
    aclk::Tables tables;
};

inline double parse_number(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value)) throw aclk::Error(where + ": '" + text + "' is not a number");
    return value;
}

inline double dac_vg(const Ring& ring, int code) {
    return ring.vg_code0 + (ring.vg_code255 - ring.vg_code0) * code / 255.0;
}

// The DAC is ratiometric, so one transfer serves every supply. The tuning curves at +/- 90 mV
// are the nominal curve scaled by the droop bench's slow-down, the same at every code.
inline void build_tables(Ring& ring) {
    aclk::Tables& tables = ring.tables;
    tables = aclk::Tables{};
    tables.vdd = ring.vdd;
    tables.filter_tau = ring.filter_tau;
    tables.rail_tau = ring.rail_tau;

    aclk::DacCurve dac;
    dac.vdd = ring.vdd;
    for (int code = 0; code < 256; ++code) dac.vg.push_back(dac_vg(ring, code));
    tables.dac.push_back(dac);

    for (int band = 0; band < 3; ++band)
        for (int side : {-1, 0, 1}) {
            aclk::TuningCurve curve;
            curve.band = band;
            curve.vdd = ring.vdd + 0.09 * side;
            for (std::size_t i = 0; i < ring.codes.size(); ++i) {
                curve.vg.push_back(dac_vg(ring, ring.codes[i]));
                curve.frequency.push_back(ring.frequency[band][i] * (1 + side * ring.droop_90mv));
            }
            tables.tuning.push_back(curve);
        }
    tables.check();
}

inline Ring read_ring(const std::string& path, const std::string& name) {
    std::ifstream in(path);
    if (!in) throw aclk::Error("cannot read " + path);
    Ring ring;
    ring.name = name;

    std::set<std::string> seen;
    const std::map<std::string, int> band_keys = {{"band7", 0}, {"band5", 1}, {"band3", 2}};
    std::map<std::string, std::vector<double>> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string key;
        if (!(fields >> key)) continue;

        if (key == "run") {
            std::string text;
            std::getline(fields, text);
            auto first = text.find_first_not_of(" \t");
            if (first == std::string::npos) throw aclk::Error(where + ": a run line names no run");
            ring.runs.push_back(text.substr(first));
            continue;
        }
        if (!seen.insert(key).second) throw aclk::Error(where + ": " + key + " is given twice");
        if (key == "corner") {
            if (!(fields >> ring.corner)) throw aclk::Error(where + ": corner has no name");
            std::string extra;
            if (fields >> extra) throw aclk::Error(where + ": corner takes one name");
            continue;
        }
        std::vector<double> values;
        for (std::string field; fields >> field;) values.push_back(parse_number(field, where));
        if (values.empty()) throw aclk::Error(where + ": " + key + " has no value");
        rows[key] = values;
    }

    auto single = [&](const std::string& key) {
        auto found = rows.find(key);
        if (found == rows.end()) throw aclk::Error(path + ": no " + key);
        if (found->second.size() != 1) throw aclk::Error(path + ": " + key + " takes one value");
        return found->second.front();
    };
    if (ring.corner.empty()) throw aclk::Error(path + ": no corner");
    if (ring.runs.empty()) throw aclk::Error(path + ": no run names where the figures come from");
    ring.vdd = single("vdd");
    ring.vg_code0 = single("vg_code0");
    ring.vg_code255 = single("vg_code255");
    ring.filter_tau = single("filter_tau_ns") * 1e-9;
    ring.rail_tau = single("rail_tau_ns") * 1e-9;
    ring.droop_90mv = single("droop_90mv_pct") / 100;
    if (!(ring.vg_code255 > ring.vg_code0)) throw aclk::Error(path + ": vg must rise from code 0 to code 255");
    if (!(ring.droop_90mv > 0 && ring.droop_90mv < 0.5)) throw aclk::Error(path + ": droop_90mv_pct out of range");

    auto codes = rows.find("codes");
    if (codes == rows.end()) throw aclk::Error(path + ": no codes");
    for (double code : codes->second) {
        if (code != std::floor(code) || code < 0 || code > 255) throw aclk::Error(path + ": code " + std::to_string(code));
        if (!ring.codes.empty() && code <= ring.codes.back()) throw aclk::Error(path + ": codes must rise");
        ring.codes.push_back(static_cast<int>(code));
    }
    if (ring.codes.size() < 2 || ring.codes.front() != 0 || ring.codes.back() != 255)
        throw aclk::Error(path + ": codes must run from 0 to 255");

    for (const auto& [key, band] : band_keys) {
        auto found = rows.find(key);
        if (found == rows.end()) throw aclk::Error(path + ": no " + key);
        if (found->second.size() != ring.codes.size())
            throw aclk::Error(path + ": " + key + " has " + std::to_string(found->second.size()) + " frequencies for "
                              + std::to_string(ring.codes.size()) + " codes");
        for (double mhz : found->second) {
            if (!(mhz > 0)) throw aclk::Error(path + ": " + key + " has a frequency that is not positive");
            ring.frequency[band].push_back(mhz * 1e6);
        }
    }
    for (const auto& [key, values] : rows)
        if (band_keys.count(key) == 0 && key != "codes" && key != "vdd" && key != "vg_code0" && key != "vg_code255"
            && key != "filter_tau_ns" && key != "rail_tau_ns" && key != "droop_90mv_pct")
            throw aclk::Error(path + ": unknown key " + key);

    build_tables(ring);
    return ring;
}

// A copy with every frequency scaled, for targets that no band reaches and for the alias.
inline Ring scaled(const Ring& ring, double factor, const std::string& name) {
    Ring copy = ring;
    copy.name = name;
    for (auto& curve : copy.tables.tuning)
        for (auto& f : curve.frequency) f *= factor;
    copy.tables.check();
    return copy;
}

// The slow-down for 90 mV at the code that runs at f, in the fastest band that the search
// would pick for it.
inline double droop_at(const aclk::Tables& tables, double f) {
    int band = 0;
    for (int b = 2; b >= 0; --b)
        if (tables.code_frequency(b, 255, tables.vdd) <= 0.9 * f) {
            band = b;
            break;
        }
    int best = 0;
    for (int code = 1; code < 256; ++code)
        if (std::fabs(tables.code_frequency(band, code, tables.vdd) - f)
            < std::fabs(tables.code_frequency(band, best, tables.vdd) - f))
            best = code;
    return 1 - tables.code_frequency(band, best, tables.vdd - 0.09) / tables.code_frequency(band, best, tables.vdd);
}

// The tables of one corner, measured by the model bench in the same run.
inline Ring measured_ring(const std::string& folder, const std::string& corner) {
    Ring ring;
    ring.name = corner;
    ring.corner = corner;
    ring.runs.push_back("tables measured by the model bench in " + folder);
    ring.tables = aclk::Tables::load(folder);
    ring.vdd = ring.tables.vdd;
    ring.filter_tau = ring.tables.filter_tau;
    ring.rail_tau = ring.tables.rail_tau;
    ring.droop_90mv = droop_at(ring.tables, 800e6);
    if (!(ring.droop_90mv > 0 && ring.droop_90mv < 0.5))
        throw aclk::Error(folder + ": the tables give a slow-down of " + std::to_string(ring.droop_90mv) + " for 90 mV");
    return ring;
}

}  // namespace bench
