#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "aclk_model.hpp"

namespace aclk {
std::unique_ptr<LogicPort> make_cosim_logic();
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
                            "[--reset-release S] [--start-phase CYCLES] [--count-delay S]; --" + key + " is missing");
            return found->second;
        };
        Tables tables = Tables::load(need("tables"));
        Options options;
        if (values.count("reset-release")) options.reset_release = std::stod(values["reset-release"]);
        if (values.count("start-phase")) options.start_phase = std::stod(values["start-phase"]);

        // COUNTER DELAY
        // The model's counter changes on the ring edge itself. In the deck the Gray count reaches
        // the logic later, after the counter's flops and the kit buffers, so the logic there
        // counts the ring edges up to that delay before each reference edge. The replay moves
        // every reference edge earlier by the delay and lengthens the logic's output delay by as
        // much, so the code still reaches the blocks when it does in the deck.
        double count_delay = 0;
        if (values.count("count-delay")) count_delay = std::stod(values["count-delay"]);
        if (!(count_delay >= 0 && count_delay < 2e-9))
            throw Error("--count-delay " + values["count-delay"] + " is not a delay of 0 to 2 ns");
        options.logic_delay += count_delay;
        std::vector<double> reference = read_times(need("reference"));
        for (double& t : reference) t -= count_delay;

        Model model(tables, options, make_cosim_logic());
        model.reference().set_edges(reference);
        model.run(model.reference().edges());
        std::vector<double> reference_out = model.reference_edges();
        for (double& t : reference_out) t += count_delay;
        write_times(need("ring-out"), model.ring_edges());
        write_times(need("reference-out"), reference_out);
        std::cout << "aclk_agree: " << model.ring_edges().size() << " ring edges over "
                  << model.reference_edges().size() << " reference edges, code " << model.code()
                  << (model.lock() ? ", locked" : ", not locked") << "\n";
    } catch (const std::exception& error) {
        std::cerr << "aclk_agree: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
