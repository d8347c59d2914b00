#pragma once

struct ControlInputs {
    double time;
    bool skew;
    bool vctrl_high;
    bool vctrl_low;
    long feedback_edges;
};

struct ControlOutputs {
    int ratio;
    int band;
    int pump_code;
    bool pump_enable;
    bool vctrl_preset;
    bool hold;
    bool amplitude_arm;
    bool oscillator_enable = true;
    bool divider_enable = true;
    bool bias_enable = true;
};

// the control logic's side of the loop, called on both edges of the reference and of the feedback clock
class Control {
public:
    virtual ~Control() = default;
    virtual ControlOutputs reference_edge(const ControlInputs& inputs) = 0;
    virtual ControlOutputs reference_fall(const ControlInputs& inputs) = 0;
    virtual ControlOutputs feedback_edge(const ControlInputs& inputs) = 0;
    virtual ControlOutputs feedback_fall(const ControlInputs& inputs) = 0;
};

class FixedControl : public Control {
public:
    explicit FixedControl(const ControlOutputs& outputs) : outputs_(outputs) {}

    ControlOutputs reference_edge(const ControlInputs&) override { return outputs_; }
    ControlOutputs reference_fall(const ControlInputs&) override { return outputs_; }
    ControlOutputs feedback_edge(const ControlInputs&) override { return outputs_; }
    ControlOutputs feedback_fall(const ControlInputs&) override { return outputs_; }

private:
    ControlOutputs outputs_;
};
