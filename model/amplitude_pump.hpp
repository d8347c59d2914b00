#pragma once

#include "oscillator.hpp"
#include "parameters.hpp"

enum class Zone { below, inside, above };

enum class AmplitudeMode { start, landing, trickle, blanked, held };

// vtail on the hold capacitor, steered by the comparator's decision a loop delay after the amplitude
// leaves or enters its band; the amplitude is read from vtail's offset from its settled level
class AmplitudePump {
public:
    explicit AmplitudePump(const Parameters& p);

    void settle(double vtail);
    // at rest with the ring off, as after power-up
    void rest(double vtail);
    void advance(double t);

    double vtail() const { return vtail_; }
    double slope() const;
    TailPath path() const { return {vtail_, slope()}; }
    Zone level() const { return level_; }
    Zone decision() const { return decision_; }
    AmplitudeMode mode() const { return mode_; }

    // time until vtail crosses the next edge of the band, or a negative value when it does not by the horizon
    double time_to_crossing(double horizon) const;
    Zone cross();
    void decide(Zone decision);

    void arm();
    void hold();
    void wake();
    void end_blanking();

private:
    Zone zone_of(double vtail) const;

    const Parameters& p_;
    double vtail_ = 0;
    Zone level_ = Zone::inside;
    Zone decision_ = Zone::inside;
    AmplitudeMode mode_ = AmplitudeMode::trickle;
};
