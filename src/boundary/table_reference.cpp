// ngspice reference with table drivers
#include "boundary/table_reference.hpp"

#include <stdexcept>

namespace epoxy::boundary {

DeckNetwork deck_network(const SpiceNetwork&)
{
    throw std::logic_error("deck_network is not built yet");
}

std::string render_table_deck(const DeckNetwork&, const std::vector<ReferenceCase>&, const solver::Thresholds&,
                              const std::string&)
{
    throw std::logic_error("render_table_deck is not built yet");
}

std::vector<std::vector<ReferenceNet>> read_table_reference(const std::string&, const DeckNetwork&,
                                                            const std::vector<ReferenceCase>&)
{
    throw std::logic_error("read_table_reference is not built yet");
}

}
