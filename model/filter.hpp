#pragma once

// vctrl(t) = a + b t + c exp(-t / tau) while the pump current is constant
struct ControlPath {
    double a;
    double b;
    double c;
    double tau;

    double at(double t) const;
};

// R in series with Cz, Cp across, from vctrl to ground
class Filter {
public:
    Filter(double r_ohm, double cz_f, double cp_f);

    void set(double vctrl, double vzero);
    void advance(double current_a, double t);
    void inject(double charge_c);

    ControlPath path(double current_a) const;
    double vctrl() const { return vctrl_; }
    double vzero() const { return vzero_; }

    double r() const { return r_; }
    double cz() const { return cz_; }
    double cp() const { return cp_; }
    double tau() const { return tau_; }

private:
    double r_;
    double cz_;
    double cp_;
    double total_;
    double tau_;
    double vctrl_ = 0;
    double vzero_ = 0;
};
