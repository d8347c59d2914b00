#include <cstdio>
#include <exception>

#include "check.hpp"

namespace {

std::vector<std::string> failures;

}

std::vector<TestCase>& test_cases()
{
    static std::vector<TestCase> cases;
    return cases;
}

void record_failure(const std::string& message)
{
    failures.push_back(message);
}

int main()
{
    int passed = 0;
    int failed = 0;
    for (const auto& test : test_cases()) {
        failures.clear();
        try {
            test.body();
        } catch (const std::exception& error) {
            failures.push_back(std::string("threw: ") + error.what());
        }
        if (failures.empty()) {
            ++passed;
            continue;
        }
        ++failed;
        for (const auto& failure : failures)
            std::printf("FAILED %s: %s\n", test.name.c_str(), failure.c_str());
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}
