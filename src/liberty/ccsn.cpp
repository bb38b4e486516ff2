// CCS noise stage groups
#include "liberty/ccsn.hpp"

#include <stdexcept>

namespace epoxy::liberty {

std::string write_stage(const driver::Stage&, const kit::Header&, int)
{
    throw std::logic_error("write_stage is not built yet");
}

std::vector<driver::Stage> read_stages(const Group&, const kit::Header&, double)
{
    throw std::logic_error("read_stages is not built yet");
}

std::string stage_declarations(const std::vector<std::string>&)
{
    return "";
}

}
