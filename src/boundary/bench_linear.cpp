// Solver against ngspice on linear networks
#include "boundary/bench_linear.hpp"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cstdio>
#include <fstream>
#include <memory>
#include <mutex>
#include <optional>
#include <stdexcept>

#include "boundary/bench_common.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/pool.hpp"

namespace fs = std::filesystem;

namespace epoxy::boundary {

namespace {

bool is_time(Figure figure)
{
    return figure == Figure::Delay || figure == Figure::Slew || figure == Figure::Width;
}

struct NetworkRun {
    wire::Route route;
    wire::Segment segment = wire::Segment::L;
    int segments = 0;
    fs::path folder;
    wire::Spef network;
    SpiceNetwork spice;
    std::vector<CaseRun> cases;
    std::vector<std::vector<ReferenceNet>> reference;   // by case

    std::string label() const
    {
        return route.name + " " + wire::segment_name(segment) + " " + std::to_string(segments);
    }
};

bool victim_in_middle(const wire::Route& route, const std::string& victim)
{
    if (route.lines.size() != 3)
        return false;
    std::vector<std::string> neighbours;
    for (const wire::Coupling& coupling : route.couplings) {
        if (coupling.first == victim)
            neighbours.push_back(coupling.second);
        else if (coupling.second == victim)
            neighbours.push_back(coupling.first);
    }
    std::sort(neighbours.begin(), neighbours.end());
    neighbours.erase(std::unique(neighbours.begin(), neighbours.end()), neighbours.end());
    return neighbours.size() == 2;
}

std::vector<CaseSpec> cases_for(const wire::Route& route, const LinearBenchSettings& settings)
{
    std::vector<CaseSpec> cases;
    const Edge edges[] = {Edge::Rise, Edge::Fall};
    auto add = [&](const std::string& name, Switching switching, Edge edge) -> CaseSpec& {
        cases.push_back({name + " " + edge_name(edge), switching, edge});
        return cases.back();
    };
    for (Switching switching : {Switching::Quiet, Switching::Same, Switching::Opposite})
        for (Edge edge : edges)
            add(switching_name(switching), switching, edge);
    for (Edge edge : edges)
        add("glitch", Switching::Glitch, edge);
    const bool middle = victim_in_middle(route, settings.victim);
    if (middle)
        for (Edge edge : edges)
            add("floating", Switching::Floating, edge);
    const auto& slow = settings.slow_routes;
    if (std::find(slow.begin(), slow.end(), route.name) != slow.end())
        for (Switching switching : {Switching::Same, Switching::Opposite, Switching::Glitch})
            for (Edge edge : edges)
                add("slow " + switching_name(switching), switching, edge).slow = true;
    if (route.name == settings.late_route)
        for (Edge edge : edges)
            add("late opposite", Switching::Opposite, edge).late = true;
    if (route.name == settings.loaded_route && middle)
        for (Edge edge : edges)
            add("floating loaded", Switching::Floating, edge).loaded = true;
    return cases;
}

Sources sources_for(const CaseSpec& spec, const LinearBenchSettings& settings, const wire::Spef& network)
{
    Sources sources;
    if (spec.slow)
        sources.aggressor_slew = settings.slow_slew;
    if (spec.late)
        sources.aggressor_delay = settings.late_delay;
    if (spec.loaded)
        sources.victim_load = network.net(settings.victim).coupling_farads();
    return sources;
}

// a case name as a folder name
std::string folder_word(const std::string& name)
{
    std::string word;
    for (char letter : name)
        word += std::isalnum(static_cast<unsigned char>(letter)) ? letter : '_';
    return word;
}


}

std::string format_figure(Figure figure, double value)
{
    char text[32];
    if (is_time(figure))
        std::snprintf(text, sizeof text, "%.3f ps", value * 1e12);
    else
        std::snprintf(text, sizeof text, "%.2f mV", value * 1e3);
    return text;
}

std::string figure_name(Figure figure)
{
    switch (figure) {
    case Figure::Delay: return "delay";
    case Figure::Slew: return "slew";
    case Figure::Height: return "glitch height";
    case Figure::Width: return "glitch width";
    case Figure::FinalLevel: return "final level";
    case Figure::ChargeSharing: return "charge sharing";
    }
    throw std::logic_error("unknown figure");
}

double error_bound(Figure figure, double reference, double vdd)
{
    if (!std::isfinite(reference))
        throw std::invalid_argument(figure_name(figure) + " reference is " + spice::short_number(reference));
    double floor = is_time(figure) ? 2e-12 : 0.01 * vdd;
    if (!(floor > 0))
        throw std::invalid_argument("supply of " + spice::short_number(vdd) + " V gives no bound");
    if (figure == Figure::ChargeSharing)
        return floor;
    return std::max(0.05 * std::fabs(reference), floor);
}

double error_share(Figure figure, double solver, double reference, double vdd)
{
    if (!std::isfinite(solver))
        throw std::invalid_argument(figure_name(figure) + " of the solver is " + spice::short_number(solver));
    return std::fabs(solver - reference) / error_bound(figure, reference, vdd);
}

std::string Comparison::name() const
{
    return route + " " + segment + " " + std::to_string(segments) + (driver.empty() ? "" : ", driver " + driver)
           + ", " + case_name + ", net " + net + ", " + figure_name(figure) + ", " + method;
}

std::string comparison_header()
{
    char line[256];
    std::snprintf(line, sizeof line, "%-16s %7s  %-14s %12s %12s %12s  %s\n", "group", "share", "figure", "solver",
                  "ngspice", "bound", "case");
    return line;
}

std::string comparison_row(const std::string& group, const Comparison& comparison)
{
    char line[512];
    std::snprintf(line, sizeof line, "%-16s %7.4f  %-14s %12s %12s %12s  %s\n", group.c_str(), comparison.share,
                  figure_name(comparison.figure).c_str(), format_figure(comparison.figure, comparison.solver).c_str(),
                  format_figure(comparison.figure, comparison.reference).c_str(),
                  format_figure(comparison.figure, comparison.bound).c_str(), comparison.name().c_str());
    return line;
}

const Comparison& worst(const std::vector<Comparison>& comparisons)
{
    if (comparisons.empty())
        throw std::runtime_error("no comparison to pick the worst from");
    const Comparison* found = nullptr;
    for (const Comparison& comparison : comparisons) {
        if (!std::isfinite(comparison.share))
            throw std::runtime_error("share of " + comparison.name() + " is " + spice::short_number(comparison.share));
        if (!found || comparison.share > found->share)
            found = &comparison;
    }
    return *found;
}

std::map<std::string, const Comparison*> worst_by(const std::vector<Comparison>& comparisons,
                                                  const std::function<std::string(const Comparison&)>& key)
{
    std::map<std::string, const Comparison*> found;
    for (const Comparison& comparison : comparisons) {
        if (!std::isfinite(comparison.share))
            throw std::runtime_error("share of " + comparison.name() + " is " + spice::short_number(comparison.share));
        const Comparison*& slot = found[key(comparison)];
        if (!slot || comparison.share > slot->share)
            slot = &comparison;
    }
    return found;
}

double charge_sharing_level(const wire::Spef& network, const std::string& net,
                            const std::map<std::string, double>& loads, double initial, double swing)
{
    const wire::Net& floating = network.net(net);
    double coupling = floating.coupling_farads();
    double total = coupling + floating.ground_farads();

    // add loads on the net's nodes
    auto holds = [](const wire::Net& owner, const std::string& node) {
        for (const wire::Connection& connection : owner.connections)
            if (connection.node == node)
                return true;
        for (const wire::Capacitor& capacitor : owner.capacitors)
            if (capacitor.node == node)
                return true;
        for (const wire::Resistor& resistor : owner.resistors)
            if (resistor.from == node || resistor.to == node)
                return true;
        return false;
    };
    for (const auto& [node, farads] : loads) {
        if (!(farads >= 0) || !std::isfinite(farads))
            throw std::runtime_error("load of " + spice::short_number(farads) + " F at node " + node);
        if (holds(floating, node)) {
            total += farads;
            continue;
        }
        if (std::none_of(network.nets.begin(), network.nets.end(),
                         [&](const wire::Net& other) { return holds(other, node); }))
            throw std::runtime_error("load at node " + node + ", which no net of the network has");
    }

    if (!(total > 0))
        throw std::runtime_error("net " + net + " has no capacitance to share charge over");
    return initial + swing * coupling / total;
}

void compare_case(const solver::Result& result, const std::vector<ReferenceNet>& reference,
                  const wire::Spef& network, const solver::Stimulus& stimulus, double vdd, const Comparison& base,
                  std::vector<Comparison>& comparisons, WidthsLeftOut& widths)
{
    auto where = [&](const std::string& net) {
        return base.route + " " + base.segment + " " + std::to_string(base.segments)
               + (base.driver.empty() ? "" : ", driver " + base.driver) + ", " + base.case_name + ", net " + net
               + ", " + base.method;
    };
    auto add = [&](const std::string& net, Figure figure, double solver, double ngspice) {
        Comparison comparison = base;
        comparison.net = net;
        comparison.figure = figure;
        comparison.solver = solver;
        comparison.reference = ngspice;
        try {
            comparison.bound = error_bound(figure, ngspice, vdd);
            comparison.share = error_share(figure, solver, ngspice, vdd);
        } catch (const std::invalid_argument& error) {
            throw std::runtime_error(where(net) + ": " + error.what());
        }
        comparisons.push_back(comparison);
    };

    for (const ReferenceNet& expected : reference) {
        const solver::NetResult& solved = result.net(expected.net);
        if (solved.switching != expected.switching)
            throw std::runtime_error("net " + expected.net + " switches in one run and not in the other");
        if (expected.switching) {
            add(expected.net, Figure::Delay, solved.delay, expected.delay);
            add(expected.net, Figure::Slew, solved.slew, expected.slew);
            continue;
        }
        add(expected.net, Figure::Height, solved.glitch_height, expected.height);
        const bool solver_width = std::isfinite(solved.glitch_width);
        const bool reference_width = std::isfinite(expected.width);
        if (solver_width != reference_width) {
            const char* found = solver_width ? "the solver" : "ngspice";
            const char* missed = solver_width ? "ngspice" : "the solver";
            double width = solver_width ? solved.glitch_width : expected.width;
            throw std::runtime_error(where(expected.net) + ": glitch width of " + format_figure(Figure::Width, width)
                                     + " from " + found + " only, because " + missed
                                     + " does not see the net come back across half height");
        }
        if (solver_width)
            add(expected.net, Figure::Width, solved.glitch_width, expected.width);
        else
            ++widths.neither;

        bool driven = false;
        for (const solver::Drive& drive : stimulus.drives)
            driven = driven || drive.net == expected.net;
        for (const solver::TableDrive& table : stimulus.tables)
            driven = driven || table.net == expected.net;
        if (driven)
            continue;

        // hold a floating net to its reference and to charge sharing
        add(expected.net, Figure::FinalLevel, solved.final_level - expected.initial,
            expected.final_level - expected.initial);
        std::optional<double> swing;
        for (const solver::Drive& drive : stimulus.drives) {
            double step = drive.ramp.to - drive.ramp.from;
            if (swing && *swing != step)
                throw std::runtime_error("net " + expected.net + " floats between neighbours that swing unlike");
            swing = step;
        }
        if (!swing)
            throw std::runtime_error("net " + expected.net + " floats with no driven neighbour");
        double shared = charge_sharing_level(network, expected.net, stimulus.loads, expected.initial, *swing);
        add(expected.net, Figure::ChargeSharing, solved.final_level - expected.initial, shared - expected.initial);
    }
}

LinearBenchResult run_linear_bench(const LinearBenchSettings& settings, std::ostream& progress)
{
    BenchLog log("bench-linear", progress);

    // read routes
    std::vector<std::string> needed_routes = settings.slow_routes;
    needed_routes.insert(needed_routes.end(), {settings.late_route, settings.loaded_route, settings.timing_route});
    std::vector<wire::Route> routes = read_routes(settings.routes, needed_routes);
    if (!(settings.slow_slew > 0))
        throw std::runtime_error("slow aggressor slew of " + spice::short_number(settings.slow_slew) + " s");
    if (!(settings.late_delay > 0))
        throw std::runtime_error("late aggressor delay of " + spice::short_number(settings.late_delay) + " s");
    log.say(std::to_string(routes.size()) + " routes, " + std::to_string(settings.segment_types.size())
            + " segment types, " + std::to_string(settings.counts.size()) + " segment counts, "
            + std::to_string(settings.workers) + " workers");

    // write, read back and convert every network
    std::vector<std::unique_ptr<NetworkRun>> runs;
    for (const wire::Route& route : routes)
        for (wire::Segment segment : settings.segment_types)
            for (int count : settings.counts) {
                auto run = std::make_unique<NetworkRun>();
                run->route = route;
                run->segment = segment;
                run->segments = count;
                run->folder = settings.folder / route.name / (wire::segment_name(segment) + "_" + std::to_string(count));
                runs.push_back(std::move(run));
            }

    std::vector<std::pair<std::string, std::function<void()>>> steps;
    for (auto& owned : runs) {
        NetworkRun* run = owned.get();
        steps.emplace_back(run->label(), [run, &settings] {
            // write the 10-segment networks in picofarads and kilohms, so both readers see both units
            wire::SpefUnits units = run->segments == 10 ? wire::units_from_option("pf,kohm") : wire::SpefUnits{};
            WrittenNetwork written = write_network(run->route, run->segment, run->segments, units, run->folder);
            run->network = std::move(written.spef);
            run->spice = std::move(written.spice);
            for (const CaseSpec& spec : cases_for(run->route, settings)) {
                CaseRun entry;
                entry.spec = spec;
                entry.stimulus = stimulus_for(run->network, settings.victim, spec.switching, spec.edge,
                                              sources_for(spec, settings, run->network), settings.thresholds);
                run->cases.push_back(std::move(entry));
            }
        });
    }
    run_steps(steps, settings.workers);
    log.say("wrote, read back and converted " + std::to_string(runs.size()) + " networks");

    // queue ngspice decks and solver runs, largest networks first
    spice::Pool pool(settings.workers);
    std::vector<NetworkRun*> order;
    for (auto& run : runs)
        order.push_back(run.get());
    std::stable_sort(order.begin(), order.end(),
                     [](const NetworkRun* left, const NetworkRun* right) { return left->segments > right->segments; });

    // one ngspice process a route, then the solver runs
    std::vector<std::function<void()>> tasks;
    for (const wire::Route& route : routes) {
        tasks.push_back([&route, &order, &pool, &settings, &log] {
            std::vector<RouteDeck> decks;
            for (NetworkRun* run : order) {
                if (run->route.name != route.name)
                    continue;
                run->reference.resize(run->cases.size());
                for (const std::vector<std::size_t>& chosen : group_decks(run->cases, deck_conflict)) {
                    RouteDeck deck;
                    deck.cases = deck_cases(run->cases, chosen);
                    deck.chosen = chosen;
                    deck.title = run->label() + ", deck of " + deck.cases.front().name;
                    deck.folder = run->folder / ("ngspice_" + folder_word(deck.cases.front().name));
                    deck.reference = &run->reference;
                    deck.read = [run, cases = deck.cases](const std::string& part) {
                        return read_reference(part, run->spice, cases);
                    };
                    try {
                        deck.text = render_reference_deck(run->spice, deck.cases, settings.thresholds, deck.title);
                        decks.push_back(std::move(deck));
                    } catch (const std::exception& error) {
                        log.fail(deck.title + ", ngspice: " + error.what());
                    }
                }
            }
            run_route(pool, settings.folder / route.name / "ngspice", route.name, decks, log);
        });
    }
    for (NetworkRun* run : order)
        for (CaseRun& entry : run->cases)
            tasks.push_back([run, &entry, &settings, &log] {
                solve_case(entry, run->network, settings.thresholds, run->label(), log, nullptr);
            });
    log.say("running " + std::to_string(tasks.size()) + " tasks");
    auto started = std::chrono::steady_clock::now();
    spice::run_tasks(tasks, settings.workers);
    double seconds = seconds_since(started);
    log.say("ran " + std::to_string(pool.decks()) + " ngspice processes (" + std::to_string(pool.points())
            + " transients) and the solver cases in " + spice::short_number(seconds) + " s");

    // compare every case
    LinearBenchResult result;
    result.failures = log.failures();
    for (NetworkRun* run : order) {
        Comparison base;
        base.route = run->route.name;
        base.segment = wire::segment_name(run->segment);
        base.segments = run->segments;
        result.cases += compare_cases(run->cases, run->reference, run->network, settings.thresholds.vdd, base,
                                      run->label(), result.comparisons, result.widths, result.failures);
    }
    if (!result.failures.empty())
        return result;

    // time each on the 50-segment three-line case, the least of five runs on one worker
    constexpr int timing_runs = 5;
    for (NetworkRun* run : order) {
        if (run->route.name != settings.timing_route || run->segment != wire::Segment::Pi || run->segments != 50)
            continue;
        for (const CaseRun& entry : run->cases) {
            if (entry.spec.name != "opposite rise")
                continue;
            std::vector<ReferenceCase> cases = {{entry.spec.name, entry.stimulus}};
            std::string deck = render_reference_deck(run->spice, cases, settings.thresholds, run->label() + " timing");
            for (int repeat = 0; repeat < timing_runs; ++repeat) {
                auto begin = std::chrono::steady_clock::now();
                solver::simulate(run->network, entry.stimulus, mode_for(entry.spec.switching),
                                 solver::Method::Trapezoidal, settings.thresholds);
                double solver_seconds = seconds_since(begin);

                begin = std::chrono::steady_clock::now();
                spice::RunResult ran = pool.run(run->folder / "ngspice_timing", deck);
                double ngspice_seconds = seconds_since(begin);
                check_exit(ran);
                read_reference(ran.output, run->spice, cases);
                if (repeat == 0 || solver_seconds < result.solver_seconds_50)
                    result.solver_seconds_50 = solver_seconds;
                if (repeat == 0 || ngspice_seconds < result.ngspice_seconds_50)
                    result.ngspice_seconds_50 = ngspice_seconds;
            }
        }
    }
    if (std::isnan(result.solver_seconds_50) || std::isnan(result.ngspice_seconds_50))
        throw std::runtime_error("no opposite rise case on " + settings.timing_route + " pi 50 to time");
    log.say("timed the solver and ngspice on " + settings.timing_route + " pi 50, opposite rise, the least of "
            + std::to_string(timing_runs) + " runs each");
    return result;
}

void write_comparisons(const std::vector<Comparison>& comparisons, const fs::path& path)
{
    std::ofstream out(path);
    out << "route,segment,segments,driver,case,net,figure,method,solver,ngspice,bound,share\n";
    char line[128];
    for (const Comparison& comparison : comparisons) {
        std::snprintf(line, sizeof line, ",%.9g,%.9g,%.9g,%.6g\n", comparison.solver, comparison.reference,
                      comparison.bound, comparison.share);
        out << comparison.route << "," << comparison.segment << "," << comparison.segments << ","
            << comparison.driver << "," << comparison.case_name << "," << comparison.net << "," << figure_name(comparison.figure) << ","
            << comparison.method << line;
    }
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

void print_linear_bench(const LinearBenchResult& result, std::ostream& out)
{
    if (print_failures("bench-linear", result.failures, {}, out))
        return;

    // print the worst by method and segment type
    auto by_method = worst_by(result.comparisons, [](const Comparison& comparison) { return comparison.method; });
    auto by_segment = worst_by(result.comparisons, [](const Comparison& comparison) { return comparison.segment; });
    out << "worst case by integration method and segment type\n" << comparison_header();
    auto row = [&](const std::string& group, const Comparison& comparison) { out << comparison_row(group, comparison); };
    for (const char* method : {"be", "trap"})
        if (by_method.count(method))
            row(method, *by_method.at(method));
    for (const char* segment : {"L", "pi", "T"})
        if (by_segment.count(segment))
            row(segment, *by_segment.at(segment));
    out << result.comparisons.size() << " figures compared; glitch widths left out: " << result.widths.neither
        << " where neither run comes back across half height\n";

    // print figures
    char line[512];
    auto figure = [&](const std::string& name, double value) {
        std::snprintf(line, sizeof line, "%s = %.6g\n", name.c_str(), value);
        out << line;
    };
    figure("worst_share", worst(result.comparisons).share);
    for (const char* method : {"be", "trap"})
        figure(std::string("worst_share_") + method, by_method.count(method) ? by_method.at(method)->share : NAN);
    for (const char* segment : {"L", "pi", "T"})
        figure(std::string("worst_share_") + segment, by_segment.count(segment) ? by_segment.at(segment)->share : NAN);
    figure("cases", result.cases);
    figure("solver_seconds_50", result.solver_seconds_50);
    figure("ngspice_seconds_50", result.ngspice_seconds_50);
    out.flush();
}

}
