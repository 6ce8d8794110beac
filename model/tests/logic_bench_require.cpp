#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>

#include "model_support.hpp"

namespace {

struct Run {
    int status = -1;
    std::string output;

    bool says(const std::string& text) const { return output.find(text) != std::string::npos; }
};

Run run(const std::string& command) {
    Run result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe) return result;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe)) result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: logic_bench_require BIN CASES WORK\n");
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/logic_bench";
    const std::string rings = std::string(argv[2]) + "/logic_rings";
    const std::string work = argv[3];

    // REQUIRED CHECKS THAT PASS
    Run passing = run(tool + " rings " + rings + " --require freeze_ --require cold_");
    test::check(passing.status == 0, "required freeze and cold-start checks pass on the typed-in rings");
    test::check(passing.says("required freeze_: 0 of 18 checks missed"), "the freeze prefix counts its 18 checks");
    test::check(passing.says("required cold_: 0 of 18 checks missed"), "the cold-start prefix counts its 18 checks");

    // A REQUIRED CHECK THAT MISSES
    // The typical ring with the 3-stage band slowed to 395 MHz at code 255, so the band taken
    // at N = 16 also reaches N = 8 and ratio_across is printed as not run, the bench's one miss
    // on these rings. The other rings are unchanged.
    const std::string slow_band = work + "/slow_band";
    std::filesystem::create_directories(slow_band);
    for (const char* name : {"slow", "fast"})
        std::filesystem::copy_file(rings + "/" + name + ".ring", slow_band + "/" + name + ".ring",
                                   std::filesystem::copy_options::overwrite_existing);
    std::string typical = slurp(rings + "/typical.ring");
    const std::string band3 = "band3  1408.6  1079.0   988.9   881.3   775.6   694.1   638.2   619.5   607.9";
    auto at = typical.find(band3);
    test::check(at != std::string::npos, "the typical ring has the 3-stage band this test edits");
    if (at != std::string::npos)
        typical.replace(at, band3.size(), "band3  1408.6  1079.0   988.9   881.3   775.6   694.1   560.0   470.0   395.0");
    std::ofstream(slow_band + "/typical.ring") << typical;

    // A prefix that names no check fails as well, and is reported beside the miss.
    Run missing = run(tool + " rings " + slow_band + " --require ratio_across --require freeze_ --require nosuch_");
    test::check(missing.status == 1, "a missed required check fails the bench");
    test::check(missing.says("required ratio_across: 1 of 1 checks missed"), "the miss is counted under its prefix");
    test::check(missing.says("required freeze_: 0 of 18 checks missed"), "the other prefix still passes");
    test::check(missing.says("required checks missed: 1"), "the bench says that required checks missed");
    test::check(missing.says("no check starts with nosuch_"), "a prefix that names no check is reported");

    // BAD ARGUMENTS
    test::check(run(tool + " rings " + rings + " --require").status == 2, "--require without a prefix fails");
    test::check(run(tool + " rings " + rings + " --require --require freeze_").status == 2, "an option in place of a prefix fails");
    test::check(run(tool + " rings " + rings + " --required freeze_").status == 2, "an unknown option fails");

    std::printf("%d failures\n", test::failures);
    return test::failures == 0 ? 0 : 1;
}
