// Minimal assertions for the model's unit tests
#pragma once
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void expect(bool condition, const std::string& what) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL: %s\n", what.c_str());
    }
}

inline void near(double value, double target, double tolerance, const std::string& what) {
    bool ok = std::isfinite(value) && std::fabs(value - target) <= tolerance;
    if (!ok)
        std::printf("  %s: got %.6g, want %.6g +- %.3g\n", what.c_str(), value, target, tolerance);
    expect(ok, what);
}

// The callable must throw; a return is a failure
inline void throws(const std::function<void()>& body, const std::string& what) {
    bool threw = false;
    try {
        body();
    } catch (const std::exception& error) {
        threw = true;
        std::printf("  %s: threw '%s'\n", what.c_str(), error.what());
    }
    expect(threw, what);
}

inline int finish(const char* suite) {
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}

}  // namespace check
