#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "model_support.hpp"

namespace {

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void spit(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

// A copy of the good tables with one file replaced.
std::string variant(const std::string& good, const std::string& work, const std::string& name,
                    const std::string& file, const std::string& text) {
    std::string folder = work + "/" + name;
    std::filesystem::create_directories(folder);
    for (const char* table : {"params.txt", "dac.txt", "tuning.txt"})
        std::filesystem::copy_file(good + "/" + table, folder + "/" + table,
                                   std::filesystem::copy_options::overwrite_existing);
    if (text.empty())
        std::filesystem::remove(folder + "/" + file);
    else
        spit(folder + "/" + file, text);
    return folder;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: tables BIN CASES WORK\n");
        return 2;
    }
    std::string work = argv[3];
    std::string good = work + "/good";
    std::filesystem::create_directories(good);
    test::write_tables(good);
    aclk::Tables::load(good);
    test::check(true, "the good tables load");

    std::string tuning = slurp(good + "/tuning.txt");
    std::string dac = slurp(good + "/dac.txt");

    test::throws([&] { aclk::Tables::load(work + "/nowhere"); }, "a missing folder fails");
    for (const char* file : {"params.txt", "dac.txt", "tuning.txt"})
        test::throws([&] { aclk::Tables::load(variant(good, work, std::string("missing_") + file, file, "")); },
                     std::string("a missing ") + file + " fails");

    test::throws([&] { aclk::Tables::load(variant(good, work, "garbled", "tuning.txt", tuning + "2 1.8 0.9 8x0e6\n")); },
                 "a garbled number fails");
    test::throws([&] { aclk::Tables::load(variant(good, work, "short_row", "tuning.txt", tuning + "2 1.8 0.9\n")); },
                 "a short row fails");
    test::throws([&] { aclk::Tables::load(variant(good, work, "header", "tuning.txt", "band vdd freq_hz vg\n" + tuning.substr(tuning.find('\n') + 1))); },
                 "a wrong header fails");
    test::throws([&] { aclk::Tables::load(variant(good, work, "truncated_dac", "dac.txt", dac.substr(0, dac.size() / 2 - 40))); },
                 "a truncated DAC table fails");
    test::throws([&] { aclk::Tables::load(variant(good, work, "no_band", "tuning.txt", "band vdd vg freq_hz\n2 1.8 0.5 8e8\n2 1.8 0.6 7e8\n")); },
                 "a band with no curve fails");
    test::throws([&] { aclk::Tables::load(variant(good, work, "empty_params", "params.txt", "vdd filter_tau_s rail_tau_s ring_tau_s\n")); },
                 "empty parameters fail");
    test::throws([&] { aclk::Tables::load(variant(good, work, "negative", "tuning.txt", tuning + "2 1.8 2.5 -1e6\n")); },
                 "a negative frequency fails");

    std::printf("%d failures\n", test::failures);
    return test::failures == 0 ? 0 : 1;
}
