#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "model_support.hpp"

namespace {

int run(const std::string& command) { return std::system((command + " > /dev/null 2>&1").c_str()); }

std::vector<double> times(const std::string& path) {
    std::vector<double> values;
    std::ifstream in(path);
    for (double t; in >> t;) values.push_back(t);
    return values;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: agree_tool BIN CASES WORK\n");
        return 2;
    }
    const std::string tool = std::filesystem::absolute(std::string(argv[1]) + "/aclk_agree").string();
    const std::string work = std::filesystem::absolute(argv[3]).string();
    test::write_tables(work);

    // The host's defaults: N = 16, band 2, code 128 (800 MHz here), GAIN 50 against a true 41.
    std::ofstream reference(work + "/reference.txt");
    reference.precision(12);
    for (int k = 0; k < 160; ++k) reference << 10e-9 + k * 20e-9 << "\n";
    reference.close();
    const std::string outputs = " --ring-out " + work + "/ring.txt --reference-out " + work + "/ref_out.txt";
    test::check(run("cd " + work + " && " + tool + " --tables " + work + " --reference " + work + "/reference.txt" + outputs) == 0,
                "the host's case runs");
    auto ring = times(work + "/ring.txt");
    auto references = times(work + "/ref_out.txt");
    test::check(references.size() == 160, "every reference edge is written back");
    if (references.size() == 160 && ring.size() > 100) {
        double from = references[120], to = references[159];
        double cycles = aclk::phase_at(ring, to) - aclk::phase_at(ring, from);
        test::near(cycles / 39, 16, 0.02, "ring edges a reference cycle once locked");
    }

    std::ofstream(work + "/garbled.txt") << "10e-9\n30e-9 x\n";
    test::check(run(tool + " --tables " + work + " --reference " + work + "/garbled.txt" + outputs) != 0,
                "a garbled reference file fails");
    test::check(run(tool + " --tables " + work + " --reference " + work + "/missing.txt" + outputs) != 0,
                "a missing reference file fails");
    test::check(run(tool + " --tables " + work + "/nowhere --reference " + work + "/reference.txt" + outputs) != 0,
                "missing tables fail");

    std::printf("%d failures\n", test::failures);
    return test::failures == 0 ? 0 : 1;
}
