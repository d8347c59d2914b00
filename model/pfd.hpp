#pragma once

enum class Side { up, down };

// tri-state detector: the first edge raises its output, the second raises the other, and both fall a
// reset delay after the second
class Pfd {
public:
    Pfd(double reset_s, double skew_window_s, double dead_zone_s);

    // each returns true when the edge completes the pair, so a reset falls due at t + reset_delay()
    bool reference_edge(double t);
    bool feedback_edge(double t);

    // the leading output starts to conduct once it has been high for the dead zone; true when it still leads
    bool dead_zone_ends(int generation);
    void reset();
    void clear();
    void clear_skew() { skew_ = false; }

    bool up() const { return up_; }
    bool down() const { return down_; }
    bool up_conducts() const { return up_ && up_conducts_; }
    bool down_conducts() const { return down_ && down_conducts_; }
    bool skew() const { return skew_; }
    bool pending_reset() const { return up_ && down_; }
    Side leading() const { return leading_; }
    // the last pair's phase error, feedback less reference, and whether its lead passed its charge
    double error() const { return leading_ == Side::up ? difference_ : -difference_; }
    bool lead_conducted() const { return lead_conducted_; }
    int generation() const { return generation_; }
    double reset_delay() const { return reset_s_; }
    double dead_zone() const { return dead_zone_s_; }

private:
    bool edge(Side side, double t);

    double reset_s_;
    double skew_window_s_;
    double dead_zone_s_;
    bool up_ = false;
    bool down_ = false;
    bool up_conducts_ = false;
    bool down_conducts_ = false;
    bool skew_ = false;
    bool lead_conducted_ = false;
    Side leading_ = Side::up;
    double first_edge_ = 0;
    double difference_ = 0;
    int generation_ = 0;
};
