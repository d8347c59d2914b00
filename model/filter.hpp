#pragma once

// vctrl(t) = a + b t + c exp(-t / tau) + d exp(-t / tau2) while the pump current is constant; the second
// exponential is there only while the preset pulls vctrl
struct ControlPath {
    double a;
    double b;
    double c;
    double tau;
    double d = 0;
    double tau2 = 1;

    double at(double t) const;
};

// R in series with Cz, Cp across, from vctrl to ground
class Filter {
public:
    Filter(double r_ohm, double cz_f, double cp_f);

    void set(double vctrl, double vzero);
    // the preset's Thevenin source on vctrl, off at a conductance of 0
    void set_preset(double conductance_s, double voltage);
    void advance(double current_a, double t);
    void inject(double charge_c);

    ControlPath path(double current_a) const;
    double vctrl() const { return vctrl_; }
    double vzero() const { return vzero_; }

    double r() const { return r_; }
    double cz() const { return cz_; }
    double cp() const { return cp_; }
    double tau() const { return tau_; }
    bool presetting() const { return preset_g_ > 0; }

private:
    double r_;
    double cz_;
    double cp_;
    double total_;
    double tau_;
    double vctrl_ = 0;
    double vzero_ = 0;
    double preset_g_ = 0;
    double preset_v_ = 0;
};
