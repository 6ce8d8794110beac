#include <array>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "aclk_model.hpp"

namespace aclk {
std::unique_ptr<LogicPort> make_cosim_logic(std::function<double()> now, const std::array<double, 5>& delays);
}

using namespace aclk;

namespace {

std::vector<double> read_times(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    std::vector<double> times;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::size_t used = 0;
        double t = 0;
        try {
            t = std::stod(line, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || line.find_first_not_of(" \t\r", used) != std::string::npos)
            throw Error(path + ":" + std::to_string(number) + ": '" + line + "' is not a time in seconds");
        times.push_back(t);
    }
    if (times.size() < 2) throw Error(path + " holds fewer than two edges");
    return times;
}

void write_times(const std::string& path, const std::vector<double>& times) {
    std::ofstream out(path);
    out.precision(15);
    for (double t : times) out << t << "\n";
    if (!out) throw Error("cannot write " + path);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::map<std::string, std::string> values;
        for (int i = 1; i < argc; ++i) {
            std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw Error("expected --name value, got '" + key + "'");
            values[key.substr(2)] = argv[++i];
        }
        auto need = [&](const std::string& key) {
            auto found = values.find(key);
            if (found == values.end())
                throw Error("usage: aclk_agree --tables DIR --reference FILE --ring-out FILE --reference-out FILE "
                            "[--reset-release S] [--start-phase CYCLES] [--count-delays S4,S3,S2,S1,S0]; --" + key + " is missing");
            return found->second;
        };
        Tables tables = Tables::load(need("tables"));
        Options options;
        if (values.count("reset-release")) options.reset_release = std::stod(values["reset-release"]);
        if (values.count("start-phase")) options.start_phase = std::stod(values["start-phase"]);

        // COUNTER DELAYS
        // The model's counter changes on the ring edge itself. In the deck each Gray bit reaches
        // the logic later, after the counter's flops and the kit buffers, by a delay of its own.
        std::array<double, 5> delays{};
        if (values.count("count-delays")) {
            std::istringstream list(values["count-delays"]);
            std::string item;
            std::size_t n = 0;
            while (std::getline(list, item, ',')) {
                if (n == delays.size()) throw Error("--count-delays takes five delays, g4 first");
                delays[n] = std::stod(item);
                if (!(delays[n] >= 0 && delays[n] < 2e-9))
                    throw Error("--count-delays: " + item + " is not a delay of 0 to 2 ns");
                ++n;
            }
            if (n != delays.size()) throw Error("--count-delays takes five delays, g4 first");
        }

        const Model* clock = nullptr;
        Model model(tables, options, make_cosim_logic([&clock] { return clock ? clock->time() : 0.0; }, delays));
        clock = &model;
        model.reference().set_edges(read_times(need("reference")));
        model.run(model.reference().edges());
        write_times(need("ring-out"), model.ring_edges());
        write_times(need("reference-out"), model.reference_edges());
        std::cout << "aclk_agree: " << model.ring_edges().size() << " ring edges over "
                  << model.reference_edges().size() << " reference edges, code " << model.code()
                  << (model.lock() ? ", locked" : ", not locked") << "\n";
    } catch (const std::exception& error) {
        std::cerr << "aclk_agree: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
