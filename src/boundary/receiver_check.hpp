// Own checks of the boundary views
#pragma once

#include <cmath>
#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "boundary/pin.hpp"
#include "boundary/views.hpp"
#include "spice/pool.hpp"

namespace epoxy::boundary {

// one figure of a check: ours against a second simulation, seconds
struct CheckFigure {
    std::string name;               // "rising input, delay to the output"
    double ours = NAN;
    double other = NAN;
};

// |ours - other| / max(5% of |other|, 2 ps), the bound of a stage against the transistor cell
double stage_share(const CheckFigure& figure);

// index of the figure with the greatest share; the first wins a tie; throws on an empty list
std::size_t worst_check(const std::vector<CheckFigure>& figures, double (*share)(const CheckFigure&));

// a receiver's input slew and output load between the grid points of its arc's NLDM tables
// in the characterised cell group: the geometric mean of the middle slew interval, and of the
// middle load interval, as the driver stage's unseen point, or of the load interval that holds
// `near_load` when it is above 0. Seconds and farads.
struct ReceiverPoint {
    double slew = 0;
    double load = 0;
};
ReceiverPoint receiver_point(const std::filesystem::path& cell_group, const std::string& related,
                             const std::string& output, const kit::Header& header, double near_load = 0);

// the receiver stage driven through a short line by an ideal ramp, in the solver, against the
// extracted receiver cell in ngspice, both input edges: delay from the ramp's threshold
// crossing to the receiver output and the output slew
struct ReceiverCheck {
    std::string label;
    ReceiverPoint point;
    std::vector<CheckFigure> figures;
    std::string failure;
};
ReceiverCheck check_receiver(const KitCorner& kit, const PinCell& receiver, const ReceiverPoint& point,
                             const std::filesystem::path& spef, spice::Pool& pool,
                             const std::filesystem::path& folder, const std::string& models);

// one case of a pin's reference deck again, as a deck of its own with literal sources, no
// alterparam and no reset, and its receiver output delay and slew against the reference view's
std::string single_case_deck(const PinSetup& setup, const SpiceNetwork& network, const BoundaryCase& entry,
                             const std::string& models, const std::string& netlists);

}
