// Fine reference line
#pragma once

#include "boundary/table_reference.hpp"
#include "wire/route.hpp"

namespace epoxy::boundary {

// the route expanded into `segments` pi sections a line straight from its per-unit-length
// values and coupling spans, never through the ladder builder; each coupling capacitor joins
// the two lines' nodes at the same position, in proportion to the overlap of its section
// with the span. The driver node of a line is at x = 0 and its receiver at its length.
DeckNetwork fine_line(const wire::Route& route, int segments);

}
