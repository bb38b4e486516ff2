// Fine reference line
#pragma once

#include <string>

#include "boundary/table_reference.hpp"
#include "wire/route.hpp"

namespace epoxy::boundary {

// the route expanded into `segments` pi sections a line straight from its per-unit-length
// values and coupling spans, never through the ladder builder; each coupling capacitor joins
// the two lines' nodes at the same position, in proportion to the overlap of its section
// with the span. The driver node of a line is at x = 0 and its receiver at its length.
// Throws std::invalid_argument naming the route and the line or coupling on a segment count
// below 1, a value that is not positive and finite, two lines whose names differ only in case,
// a span outside either line or not longer than zero, and two coupled lines of unequal length
// (their nodes would not line up).
DeckNetwork fine_line(const wire::Route& route, int segments);

// the ngspice node of a fine line at node `index` (0 at the driver, `segments` at the receiver)
std::string fine_node(const std::string& line, int index);

}
