// Test case reporting
#pragma once

#include <cstdio>
#include <string>

namespace check {

inline int failures = 0;

// Print one case as PASS or FAIL, and count the failures
inline void report(const std::string& name, bool passed, const std::string& detail) {
    if (passed) {
        std::printf("PASS %s\n", name.c_str());
    } else {
        std::printf("FAIL %s: %s\n", name.c_str(), detail.c_str());
        ++failures;
    }
    std::fflush(stdout);
}

}  // namespace check
