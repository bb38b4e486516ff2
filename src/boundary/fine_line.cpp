// Fine reference line
#include "boundary/fine_line.hpp"

#include <stdexcept>

namespace epoxy::boundary {

DeckNetwork fine_line(const wire::Route&, int)
{
    throw std::logic_error("fine_line is not built yet");
}

}
