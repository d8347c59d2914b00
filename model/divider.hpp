#pragma once

// counts ring cycles and gives the feedback edge a fixed delay after the ring edge that ends each count
class Divider {
public:
    explicit Divider(double delay_s);

    void set_ratio(int ratio);
    void release(double counted = 0);
    void hold();
    void count(double cycles) { if (running_) counted_ += cycles; }
    void restart() { counted_ -= ratio_; }

    double cycles_left() const { return ratio_ - counted_; }
    bool running() const { return running_; }
    int ratio() const { return ratio_; }
    double delay() const { return delay_s_; }

private:
    double delay_s_;
    int ratio_ = 16;
    double counted_ = 0;
    bool running_ = false;
};
