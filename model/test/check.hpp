#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

struct TestCase {
    std::string name;
    std::function<void()> body;
};

std::vector<TestCase>& test_cases();
void record_failure(const std::string& message);

struct Registration {
    Registration(const std::string& name, std::function<void()> body) { test_cases().push_back({name, body}); }
};

#define TEST(name)                                              \
    static void name();                                         \
    static const Registration registration_##name(#name, name); \
    static void name()

inline void check_near(double actual, double expected, double tolerance, const char* what, int line)
{
    if (!(std::abs(actual - expected) <= tolerance)) {
        char message[256];
        std::snprintf(message, sizeof message, "line %d: %s is %.12g, expected %.12g within %.3g", line, what, actual,
                      expected, tolerance);
        record_failure(message);
    }
}

inline void check_true(bool condition, const char* what, int line)
{
    if (!condition)
        record_failure("line " + std::to_string(line) + ": " + what);
}

#define CHECK_NEAR(actual, expected, tolerance) check_near((actual), (expected), (tolerance), #actual, __LINE__)
#define CHECK(condition) check_true((condition), #condition, __LINE__)
