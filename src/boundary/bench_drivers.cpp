// Solver with table drivers against ngspice
#include "boundary/bench_drivers.hpp"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <fstream>
#include <memory>
#include <mutex>
#include <optional>
#include <stdexcept>

#include "boundary/bench_common.hpp"
#include "boundary/table_reference.hpp"
#include "liberty/ccsn.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"

namespace fs = std::filesystem;

namespace epoxy::boundary {

namespace {

// one network written, read back and converted
struct Network {
    wire::Route route;
    wire::Segment segment = wire::Segment::L;
    fs::path folder;
    wire::Spef spef;
    DeckNetwork deck;
};

// one network driven by one cell
struct CellRun {
    const Network* network = nullptr;
    const DriverCell* cell = nullptr;
    int segments = 0;
    std::vector<CaseRun> cases;
    std::vector<std::vector<ReferenceNet>> reference;   // by case

    std::string label() const
    {
        return network->route.name + " " + wire::segment_name(network->segment) + " " + std::to_string(segments)
               + ", driver " + cell->name;
    }
};

std::vector<CaseSpec> cases_for(const wire::Route& route, const DriverBenchSettings& settings)
{
    std::vector<CaseSpec> cases;
    const Edge edges[] = {Edge::Rise, Edge::Fall};
    for (Switching switching : {Switching::Quiet, Switching::Same, Switching::Opposite, Switching::Glitch})
        for (Edge edge : edges)
            cases.push_back({switching_name(switching) + " " + edge_name(edge), switching, edge});
    const auto& slow = settings.slow_routes;
    if (std::find(slow.begin(), slow.end(), route.name) != slow.end())
        for (Switching switching : {Switching::Same, Switching::Opposite, Switching::Glitch})
            for (Edge edge : edges)
                cases.push_back({"slow " + switching_name(switching) + " " + edge_name(edge), switching, edge, true});
    return cases;
}

}

liberty::Stage arc_stage(std::vector<liberty::Stage> stages, const std::string& cell, const std::string& related,
                        const std::string& output)
{
    std::optional<liberty::Stage> found;
    int count = 0;
    for (liberty::Stage& stage : stages)
        if (stage.related_pin == related && stage.output_pin == output && stage.group == "ccsn_first_stage") {
            found = std::move(stage);
            ++count;
        }
    if (count != 1)
        throw std::runtime_error(cell + ": " + std::to_string(count) + " ccsn_first_stage groups for the arc " + related
                                 + " to " + output + ", not one");
    found->check();
    return *found;
}

double pin_capacitance(const liberty::Group& cell, const std::string& pin, const kit::Header& header)
{
    const std::string name = cell.names.empty() ? "unnamed cell" : cell.names.front();
    const liberty::Group* group = cell.child("pin", pin);
    if (!group)
        throw std::runtime_error(name + ": no pin " + pin);
    if (!group->attribute("capacitance"))
        throw std::runtime_error(name + ": pin " + pin + " has no capacitance");
    if (!(header.farads_per_capacitance_unit > 0))
        throw std::runtime_error(name + ": the header gives no capacitance unit");
    double farads = group->number("capacitance") * header.farads_per_capacitance_unit;
    if (!(farads > 0) || !std::isfinite(farads))
        throw std::runtime_error(name + ": pin " + pin + " capacitance of " + spice::short_number(farads) + " F");
    return farads;
}

DriverCell driver_cell(const liberty::Group& cell, const kit::Header& header, double vdd, const std::string& related,
                       const std::string& output, const std::string& receiver)
{
    const std::string full = cell.names.empty() ? "unnamed cell" : cell.names.front();
    DriverCell found;
    std::size_t split = full.rfind("__");
    found.name = split == std::string::npos ? full : full.substr(split + 2);
    found.stage = arc_stage(liberty::read_stages(cell, header, vdd), full, related, output);
    found.receiver_cap = pin_capacitance(cell, receiver, header);
    return found;
}

solver::Stimulus table_stimulus_for(const wire::Spef& network, const std::string& victim, Switching switching,
                                    Edge edge, const Sources& sources, const DriverCell& cell,
                                    const solver::Thresholds& thresholds)
{
    if (switching == Switching::Floating)
        throw std::invalid_argument("a table drive holds every net, so there is no floating case");
    const double vdd = thresholds.vdd;
    if (!(std::fabs(cell.stage.vdd - vdd) <= 1e-9 * vdd))
        throw std::invalid_argument(cell.stage.name() + " is tabled at " + spice::short_number(cell.stage.vdd)
                                    + " V, not at the case's " + spice::short_number(vdd) + " V");
    if (!(cell.receiver_cap >= 0) || !std::isfinite(cell.receiver_cap))
        throw std::invalid_argument("receiver pin capacitance of " + spice::short_number(cell.receiver_cap) + " F");

    // turn each ideal ramp into the input ramp that makes the same edge
    const solver::Stimulus linear = stimulus_for(network, victim, switching, edge, sources, thresholds);
    solver::Stimulus stimulus;
    for (const solver::Drive& drive : linear.drives) {
        solver::TableDrive table;
        table.net = drive.net;
        table.stage = &cell.stage;
        table.input = drive.ramp;
        if (cell.stage.inverting) {
            table.input.from = vdd - drive.ramp.from;
            table.input.to = vdd - drive.ramp.to;
        }
        stimulus.tables.push_back(table);
    }
    stimulus.initial = linear.initial;

    // load every receiver
    stimulus.loads = linear.loads;
    for (const wire::Net& net : network.nets) {
        std::vector<const wire::Connection*> loads = net.loads();
        if (loads.size() != 1)
            throw std::invalid_argument("net " + net.name + " has " + std::to_string(loads.size())
                                        + " load connections, so there is no one receiver to load");
        stimulus.loads[loads.front()->node] += cell.receiver_cap;
    }
    return stimulus;
}

std::string case_type(const Comparison& comparison)
{
    const std::string& name = comparison.case_name;
    for (const char* edge : {" rise", " fall"}) {
        const std::string suffix = edge;
        if (name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0)
            return name.substr(0, name.size() - suffix.size());
    }
    return name;
}

DriverBenchResult run_driver_bench(const DriverBenchSettings& settings, std::ostream& progress)
{
    BenchLog log("bench-drivers", progress);

    // read routes
    std::vector<wire::Route> routes = read_routes(settings.routes, settings.slow_routes);
    if (!settings.slow_routes.empty() && !(settings.slow_slew > 0))
        throw std::runtime_error("slow aggressor slew of " + spice::short_number(settings.slow_slew) + " s");
    if (settings.cells.empty())
        throw std::runtime_error("no driver cell to bench");
    log.say(std::to_string(routes.size()) + " routes, " + std::to_string(settings.segment_types.size())
            + " segment types of " + std::to_string(settings.segments) + " segments, "
            + std::to_string(settings.cells.size()) + " driver cells, " + std::to_string(settings.workers)
            + " workers");

    // write, read back and convert every network
    std::vector<std::unique_ptr<Network>> networks;
    for (const wire::Route& route : routes)
        for (wire::Segment segment : settings.segment_types) {
            auto network = std::make_unique<Network>();
            network->route = route;
            network->segment = segment;
            network->folder = settings.folder / route.name
                              / (wire::segment_name(segment) + "_" + std::to_string(settings.segments));
            networks.push_back(std::move(network));
        }
    std::vector<std::pair<std::string, std::function<void()>>> steps;
    for (auto& owned : networks) {
        Network* network = owned.get();
        steps.emplace_back(network->route.name + " " + wire::segment_name(network->segment), [network, &settings] {
            WrittenNetwork written =
                write_network(network->route, network->segment, settings.segments, {}, network->folder);
            network->spef = std::move(written.spef);
            network->deck = deck_network(written.spice);
        });
    }
    run_steps(steps, settings.workers);
    log.say("wrote, read back and converted " + std::to_string(networks.size()) + " networks");

    // build every cell's cases
    std::vector<std::unique_ptr<CellRun>> runs;
    for (const DriverCell& cell : settings.cells)
        for (const auto& network : networks) {
            auto run = std::make_unique<CellRun>();
            run->network = network.get();
            run->cell = &cell;
            run->segments = settings.segments;
            for (const CaseSpec& spec : cases_for(network->route, settings)) {
                Sources sources;
                sources.victim_slew = sources.aggressor_slew = settings.slew;
                if (spec.slow)
                    sources.aggressor_slew = settings.slow_slew;
                CaseRun entry;
                entry.spec = spec;
                try {
                    entry.stimulus = table_stimulus_for(network->spef, settings.victim, spec.switching, spec.edge,
                                                        sources, cell, settings.thresholds);
                } catch (const std::exception& error) {
                    throw std::runtime_error(run->label() + ", " + spec.name + ": " + error.what());
                }
                run->cases.push_back(std::move(entry));
            }
            run->reference.resize(run->cases.size());
            runs.push_back(std::move(run));
        }

    // queue ngspice decks first, then the solver runs
    spice::Pool pool(settings.workers);
    double solver_seconds = 0, ngspice_seconds = 0;
    std::vector<std::function<void()>> tasks;
    for (const wire::Route& route : routes) {
        tasks.push_back([&route, &runs, &pool, &settings, &log, &ngspice_seconds] {
            std::vector<RouteDeck> decks;
            for (auto& owned : runs) {
                CellRun* run = owned.get();
                if (run->network->route.name != route.name)
                    continue;
                const std::vector<std::vector<std::size_t>> groups = group_decks(run->cases, table_deck_conflict);
                for (std::size_t number = 0; number < groups.size(); ++number) {
                    RouteDeck deck;
                    deck.cases = deck_cases(run->cases, groups[number]);
                    deck.chosen = groups[number];
                    deck.title = run->label() + ", deck of " + deck.cases.front().name;
                    deck.folder = run->network->folder / ("ngspice_" + run->cell->name + "_" + std::to_string(number));
                    deck.reference = &run->reference;
                    deck.read = [run, cases = deck.cases](const std::string& part) {
                        return read_table_reference(part, run->network->deck, cases);
                    };
                    try {
                        deck.text = render_table_deck(run->network->deck, deck.cases, settings.thresholds, deck.title);
                        decks.push_back(std::move(deck));
                    } catch (const std::exception& error) {
                        log.fail(deck.title + ", ngspice: " + error.what());
                    }
                }
            }
            run_route(pool, settings.folder / route.name / "ngspice", route.name, decks, log, &ngspice_seconds);
        });
    }
    for (auto& owned : runs) {
        CellRun* run = owned.get();
        for (CaseRun& entry : run->cases)
            tasks.push_back([run, &entry, &settings, &log, &solver_seconds] {
                solve_case(entry, run->network->spef, settings.thresholds, run->label(), log, &solver_seconds);
            });
    }
    log.say("running " + std::to_string(tasks.size()) + " tasks");
    auto started = std::chrono::steady_clock::now();
    spice::run_tasks(tasks, settings.workers);

    DriverBenchResult result;
    result.wall_seconds = seconds_since(started);
    result.solver_seconds = solver_seconds;
    result.ngspice_seconds = ngspice_seconds;
    result.decks = pool.decks();
    result.transients = pool.points();
    log.say("ran " + std::to_string(result.decks) + " ngspice processes (" + std::to_string(result.transients)
            + " transients) and the solver cases in " + spice::short_number(result.wall_seconds) + " s");

    // compare every case
    result.failures = log.failures();
    for (const auto& run : runs) {
        Comparison base;
        base.route = run->network->route.name;
        base.segment = wire::segment_name(run->network->segment);
        base.segments = run->segments;
        base.driver = run->cell->name;
        result.cases += compare_cases(run->cases, run->reference, run->network->spef, settings.thresholds.vdd, base,
                                      run->label(), result.comparisons, result.widths, result.failures);
    }
    return result;
}

void print_driver_bench(const DriverBenchResult& result, std::ostream& out)
{
    char line[512];
    auto figure = [&](const std::string& name, double value) {
        std::snprintf(line, sizeof line, "%s = %.6g\n", name.c_str(), value);
        out << line;
    };
    std::snprintf(line, sizeof line,
                  "time: %.1f s wall, %.1f core-seconds in ngspice (%d processes, %ld transients), %.1f s in the solver\n",
                  result.wall_seconds, result.ngspice_seconds, result.decks, result.transients, result.solver_seconds);
    out << line;
    if (print_failures("bench-drivers", result.failures, {}, out))
        return;

    // print the worst by method, segment type, case type and cell
    auto by_method = worst_by(result.comparisons, [](const Comparison& comparison) { return comparison.method; });
    auto by_segment = worst_by(result.comparisons, [](const Comparison& comparison) { return comparison.segment; });
    auto by_case = worst_by(result.comparisons, case_type);
    auto by_cell = worst_by(result.comparisons, [](const Comparison& comparison) { return comparison.driver; });
    out << "worst case by integration method, segment type, case type and driver cell\n" << comparison_header();
    for (const char* method : {"be", "trap"})
        if (by_method.count(method))
            out << comparison_row(method, *by_method.at(method));
    for (const char* segment : {"L", "pi", "T"})
        if (by_segment.count(segment))
            out << comparison_row(segment, *by_segment.at(segment));
    for (const auto& [type, comparison] : by_case)
        out << comparison_row(type, *comparison);
    for (const auto& [cell, comparison] : by_cell)
        out << comparison_row(cell, *comparison);
    out << result.comparisons.size() << " figures compared; glitch widths left out: " << result.widths.neither
        << " where neither run comes back across half height\n";

    // print figures
    figure("worst_share", worst(result.comparisons).share);
    for (const char* method : {"be", "trap"})
        figure(std::string("worst_share_") + method, by_method.count(method) ? by_method.at(method)->share : NAN);
    for (const char* segment : {"L", "pi", "T"})
        figure(std::string("worst_share_") + segment, by_segment.count(segment) ? by_segment.at(segment)->share : NAN);
    figure("cases", result.cases);
    figure("solver_seconds", result.solver_seconds);
    figure("ngspice_seconds", result.ngspice_seconds);
    out.flush();
}

}
