#pragma once

#include <deque>
#include <functional>
#include <memory>

#include "control.hpp"

class VerilatedContext;
class Vkonringlock_ctrl;

// register addresses and status bits of the control
namespace registers {
constexpr int ratio = 0;
constexpr int amp = 1;
constexpr int control = 2;
constexpr int band = 3;
constexpr int icp = 4;
constexpr int status = 5;

constexpr int start = 1 << 0;
constexpr int locked = 1 << 0;
constexpr int lol = 1 << 1;
constexpr int cal_done = 1 << 2;
constexpr int cal_fail = 1 << 3;
constexpr int bad_write = 1 << 4;
}

// The Verilated konringlock_ctrl on the loop's edges. Register writes wait for the next reference rising
// edge, and between writes reg_addr selects the status register.
class VerilatedControl : public Control {
public:
    VerilatedControl();
    ~VerilatedControl() override;

    ControlOutputs reference_edge(const ControlInputs& inputs) override;
    ControlOutputs reference_fall(const ControlInputs& inputs) override;
    ControlOutputs feedback_edge(const ControlInputs& inputs) override;
    ControlOutputs feedback_fall(const ControlInputs& inputs) override;

    void set_reset(bool asserted);
    void set_standby(bool asserted);
    void write(int address, int data) { writes_.push_back({address, data}); }
    bool writing() const { return !writes_.empty() || writing_; }
    int read(int address);

    bool locked() const;
    int status();
    const ControlOutputs& outputs() const { return outputs_; }

    // called after every reference rising edge with the time, the outputs and the status register
    std::function<void(double, const ControlOutputs&, int)> on_reference;
    // time of the rising edge that took the last write
    double last_write_time() const { return last_write_time_; }

private:
    struct Write {
        int address;
        int data;
    };

    void drive(const ControlInputs& inputs);
    ControlOutputs sample();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vkonringlock_ctrl> top_;
    std::deque<Write> writes_;
    bool writing_ = false;
    double last_write_time_ = -1;
    ControlOutputs outputs_{};
};
