#include "verilated_control.hpp"

#include "Vkonringlock_ctrl.h"
#include "verilated.h"

VerilatedControl::VerilatedControl()
    : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vkonringlock_ctrl>(context_.get()))
{
    top_->ref = 0;
    top_->fb = 0;
    top_->rst_n = 1;
    top_->standby = 0;
    top_->reg_addr = registers::status;
    top_->reg_wdata = 0;
    top_->reg_we = 0;
    top_->skew = 0;
    top_->hi = 0;
    top_->lo = 0;
    top_->eval();
    outputs_ = sample();
}

VerilatedControl::~VerilatedControl()
{
    top_->final();
}

void VerilatedControl::drive(const ControlInputs& inputs)
{
    top_->skew = inputs.skew;
    top_->hi = inputs.vctrl_high;
    top_->lo = inputs.vctrl_low;
}

ControlOutputs VerilatedControl::sample()
{
    ControlOutputs outputs;
    outputs.ratio = top_->ratio;
    outputs.band = top_->band;
    outputs.pump_code = top_->icp;
    outputs.pump_enable = top_->pump_en;
    outputs.vctrl_preset = top_->preset;
    outputs.hold = top_->hold;
    outputs.amplitude_arm = top_->arm;
    outputs.oscillator_enable = top_->osc_en;
    outputs.divider_enable = top_->div_en;
    outputs.bias_enable = top_->bias_en;
    return outputs;
}

ControlOutputs VerilatedControl::reference_edge(const ControlInputs& inputs)
{
    drive(inputs);
    if (!writes_.empty()) {
        top_->reg_addr = writes_.front().address;
        top_->reg_wdata = writes_.front().data;
        top_->reg_we = 1;
        writes_.pop_front();
        writing_ = true;
        last_write_time_ = inputs.time;
    }
    top_->ref = 1;
    top_->eval();
    outputs_ = sample();
    if (on_reference)
        on_reference(inputs.time, outputs_, status());
    return outputs_;
}

// the write enable is dropped half a period after the edge that took it
ControlOutputs VerilatedControl::reference_fall(const ControlInputs& inputs)
{
    drive(inputs);
    if (writing_) {
        top_->reg_we = 0;
        top_->reg_addr = registers::status;
        writing_ = false;
    }
    top_->ref = 0;
    top_->eval();
    outputs_ = sample();
    return outputs_;
}

ControlOutputs VerilatedControl::feedback_edge(const ControlInputs& inputs)
{
    drive(inputs);
    top_->fb = 1;
    top_->eval();
    outputs_ = sample();
    return outputs_;
}

ControlOutputs VerilatedControl::feedback_fall(const ControlInputs& inputs)
{
    drive(inputs);
    top_->fb = 0;
    top_->eval();
    outputs_ = sample();
    return outputs_;
}

void VerilatedControl::set_reset(bool asserted)
{
    top_->rst_n = !asserted;
    top_->eval();
    outputs_ = sample();
}

void VerilatedControl::set_standby(bool asserted)
{
    top_->standby = asserted;
    top_->eval();
}

int VerilatedControl::read(int address)
{
    const int kept = top_->reg_addr;
    top_->reg_addr = address;
    top_->eval();
    const int data = top_->reg_rdata;
    top_->reg_addr = kept;
    top_->eval();
    return data;
}

bool VerilatedControl::locked() const
{
    return top_->locked;
}

int VerilatedControl::status()
{
    return writing_ ? read(registers::status) : top_->reg_rdata;
}
