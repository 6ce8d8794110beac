#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <regex>
#include <stdexcept>
#include <string>

namespace {

constexpr double reference_period = 20e-9;
constexpr double filter_share = 3e-9 / reference_period;  // DAC RC as a share of the first cycle
constexpr double pi = 3.14159265358979323846;

// Open loop from e back to e: two cycles from window to filter, one cycle of code hold
// with the RC, and the PI filter on the accumulated error.
std::complex<double> open_loop(double proportional, double integral, double frequency) {
    const std::complex<double> z_inverse = std::polar(1.0, -2 * pi * frequency * reference_period);
    const std::complex<double> hold = (1 - filter_share) * z_inverse + filter_share * z_inverse * z_inverse;
    const std::complex<double> accumulate = 1.0 / (1.0 - z_inverse);
    return z_inverse * z_inverse * hold * (proportional + integral * accumulate) * accumulate;
}

struct Response {
    double bandwidth_hz = 0;
    double phase_margin_deg = 0;
};

Response response(double proportional, double integral) {
    Response result;
    bool have_bandwidth = false, have_margin = false;
    for (int i = 0; i <= 20000 && !(have_bandwidth && have_margin); ++i) {
        const double frequency = 1e4 * std::pow(10.0, 3.39 * i / 20000.0);
        const std::complex<double> loop = open_loop(proportional, integral, frequency);
        if (!have_bandwidth && std::abs(loop / (1.0 + loop)) < std::sqrt(0.5)) {
            result.bandwidth_hz = frequency;
            have_bandwidth = true;
        }
        if (!have_margin && std::abs(loop) < 1) {
            result.phase_margin_deg = 180 + std::arg(loop) * 180 / pi;
            have_margin = true;
        }
    }
    if (!have_bandwidth || !have_margin) throw std::runtime_error("no crossing below the Nyquist frequency");
    return result;
}

double constant(const std::string& text, const std::string& name) {
    const std::regex pattern(name + R"(\s*=\s*18'd(\d+))");
    std::smatch match;
    if (!std::regex_search(text, match, pattern)) throw std::runtime_error("no constant " + name);
    return std::stod(match[1].str()) / 1048576.0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: loop_gains rtl/pi.sv\n");
        return 2;
    }
    try {
        std::ifstream file(argv[1]);
        if (!file) throw std::runtime_error(std::string("cannot open ") + argv[1]);
        const std::string text{std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
        const struct {
            const char* gear;
            double proportional, integral;
        } gears[] = {{"wide", constant(text, "KP_WIDE"), constant(text, "KI_WIDE")},
                     {"narrow", constant(text, "KP_NARROW"), constant(text, "KI_NARROW")}};
        std::printf("linear estimate of the loop from the gains in %s (not a sign-off figure)\n", argv[1]);
        std::printf("%-7s %-8s %-9s %-8s %-15s %s\n", "gear", "K Kp", "K Ki", "K ratio", "bandwidth MHz", "margin deg");
        for (const auto& gear : gears) {
            for (double factor : {0.58, 0.9, 1.0, 1.1, 1.73}) {
                const Response result = response(gear.proportional * factor, gear.integral * factor);
                std::printf("%-7s %-8.4f %-9.6f %-8.2f %-15.3f %.1f\n", gear.gear, gear.proportional, gear.integral,
                            factor, result.bandwidth_hz * 1e-6, result.phase_margin_deg);
            }
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_gains: %s\n", error.what());
        return 1;
    }
    return 0;
}
