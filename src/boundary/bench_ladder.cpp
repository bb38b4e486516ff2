// Route ladder against the fine line
#include "boundary/bench_ladder.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <mutex>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "boundary/bench_common.hpp"
#include "boundary/fine_line.hpp"
#include "boundary/table_reference.hpp"
#include "liberty/ccsn.hpp"
#include "liberty/group.hpp"
#include "spice/deck.hpp"
#include "spice/output.hpp"
#include "spice/shell.hpp"
#include "spice/pool.hpp"
#include "wire/route.hpp"

namespace fs = std::filesystem;
using epoxy::spice::shell_quoted;

namespace epoxy::boundary {

namespace {

struct RouteRun {
    wire::Route route;
    fs::path file;
    fs::path folder;
    wire::Spef spef;
    DeckNetwork fine;
    std::vector<solver::Stimulus> solved_stimuli;      // by case, receivers as SPEF nodes
    std::vector<solver::Stimulus> reference_stimuli;   // by case, receivers as fine-line nodes
    std::vector<std::optional<solver::Result>> results;
    std::vector<std::vector<ReferenceNet>> reference;
    bool ready = false;
};

std::string last_line(const std::string& text)
{
    std::istringstream lines(text);
    std::string line, last;
    while (std::getline(lines, line))
        if (!line.empty())
            last = line;
    return last;
}


// the one load of each net of a SPEF network
std::map<std::string, std::string> spef_receivers(const wire::Spef& spef)
{
    std::map<std::string, std::string> receivers;
    for (const wire::Net& net : spef.nets) {
        std::vector<const wire::Connection*> loads = net.loads();
        if (loads.size() != 1)
            throw std::runtime_error("net " + net.name + " of the SPEF has " + std::to_string(loads.size())
                                     + " loads, not one receiver");
        receivers[net.name] = loads.front()->node;
    }
    return receivers;
}

}

LadderDriver read_ladder_driver(const fs::path& cell_file, const kit::Header& header, double vdd,
                                const std::string& related, const std::string& output, const std::string& receiver)
{
    const std::string where = cell_file.string();
    if (!fs::is_regular_file(cell_file))
        throw std::runtime_error(where + ": no characterised cell there");
    liberty::Group cell = liberty::read_file(cell_file);
    if (cell.type != "cell" || cell.names.empty())
        throw std::runtime_error(where + ": holds a " + cell.type + " group, not one cell");

    // pick the arc's first stage
    LadderDriver found;
    int count = 0;
    liberty::StageReading reading;
    reading.source = where;
    for (const liberty::Stage& stage : liberty::read_stages(cell, header, vdd, reading))
        if (stage.related_pin == related && stage.output_pin == output && stage.group == "ccsn_first_stage") {
            found.stage = stage;
            ++count;
        }
    if (count != 1)
        throw std::runtime_error(where + ": cell " + cell.names.front() + " has " + std::to_string(count)
                                 + " ccsn_first_stage groups from " + related + " to " + output + ", not one");
    found.stage.check();

    // read the receiver pin
    const liberty::Group* pin = cell.child("pin", receiver);
    if (!pin)
        throw std::runtime_error(where + ": cell " + cell.names.front() + " has no pin " + receiver);
    try {
        found.receiver_farads = pin->number("capacitance") * header.farads_per_capacitance_unit;
    } catch (const std::exception& error) {
        throw std::runtime_error(where + ": pin " + receiver + ": " + error.what());
    }
    if (!(found.receiver_farads > 0) || !std::isfinite(found.receiver_farads))
        throw std::runtime_error(where + ": pin " + receiver + " has a capacitance of "
                                 + spice::short_number(found.receiver_farads) + " F");
    return found;
}

const std::vector<LadderCase>& ladder_cases()
{
    static const std::vector<LadderCase> cases = [] {
        std::vector<LadderCase> list;
        for (Switching switching : {Switching::Quiet, Switching::Same, Switching::Opposite, Switching::Glitch})
            for (Edge edge : {Edge::Rise, Edge::Fall})
                list.push_back({switching_name(switching) + " " + edge_name(edge), switching, edge});
        return list;
    }();
    return cases;
}

solver::Stimulus table_stimulus(const std::vector<std::string>& nets, const std::map<std::string, std::string>& receivers,
                                const std::string& victim, const LadderCase& which, const LadderDriver& driver,
                                double slew, const solver::Thresholds& thresholds)
{
    if (std::find(nets.begin(), nets.end(), victim) == nets.end())
        throw std::runtime_error("victim " + victim + " is not a net of the network");
    if (which.switching == Switching::Floating)
        throw std::runtime_error("case " + which.name + ": a table drive cannot leave the victim floating");
    const double vdd = thresholds.vdd;
    const double low = which.edge == Edge::Rise ? 0 : vdd;
    const double high = vdd - low;
    auto input_for = [&](double output) { return driver.stage.inverting ? vdd - output : output; };
    const double duration = solver::ramp_duration(slew, thresholds);

    solver::Stimulus stimulus;
    for (const std::string& net : nets) {
        // pick the output edge
        double from = low, to = high;
        if (net == victim) {
            if (which.switching == Switching::Glitch)
                to = low;
        } else if (which.switching == Switching::Quiet) {
            to = low;
        } else if (which.switching == Switching::Opposite) {
            from = high;
            to = low;
        }

        solver::TableDrive table;
        table.net = net;
        table.stage = &driver.stage;
        table.input = {input_for(from), input_for(to), 0, duration};
        stimulus.tables.push_back(table);

        auto receiver = receivers.find(net);
        if (receiver == receivers.end())
            throw std::runtime_error("net " + net + " has no receiver node to load");
        stimulus.loads[receiver->second] = driver.receiver_farads;
    }
    return stimulus;
}

wire::Spef write_route_spef(const fs::path& binary, const fs::path& root, const fs::path& route_file, int segments,
                            const fs::path& folder)
{
    const std::string route = route_file.stem().string();
    const fs::path spef = folder / (route + ".spef");
    const fs::path log = folder / (route + ".spef.log");
    fs::create_directories(folder);
    fs::remove(spef);

    // run the installed binary
    const std::string command = shell_quoted(binary.string()) + " spef " +
                                shell_quoted(fs::absolute(route_file).string()) + " --segment L --segments " +
                                std::to_string(segments) + " -o " + shell_quoted(fs::absolute(spef).string());
    const int status = std::system(("cd " + shell_quoted(root.string()) + " && " + command + " > " +
                                    shell_quoted(fs::absolute(log).string()) + " 2>&1")
                                       .c_str());
    std::string said = fs::exists(log) ? last_line(spice::read_text(log)) : "";
    if (status != 0) {
        const int code = WIFEXITED(status) ? WEXITSTATUS(status) : status;
        throw std::runtime_error("route " + route + ": " + command + " in " + root.string() + " exited with status "
                                 + std::to_string(code) + (said.empty() ? "" : ": " + said));
    }
    if (!fs::is_regular_file(spef))
        throw std::runtime_error("route " + route + ": " + command + " wrote no SPEF at " + spef.string());
    try {
        return wire::read_spef(spef);
    } catch (const std::exception& error) {
        throw std::runtime_error("route " + route + ": " + error.what());
    }
}

LadderBenchResult run_ladder_bench(const LadderBenchSettings& settings, const LadderDriver& driver,
                                   std::ostream& progress)
{
    BenchLog log("bench-ladder", progress);
    LadderBenchResult result;
    const auto started = std::chrono::steady_clock::now();
    const std::vector<LadderCase>& cases = ladder_cases();

    // write each route's ladder with the installed binary, and its fine line
    std::vector<std::unique_ptr<RouteRun>> runs;
    for (const fs::path& file : wire::route_cases(settings.routes)) {
        auto run = std::make_unique<RouteRun>();
        run->file = file;
        run->route.name = file.stem().string();
        run->folder = settings.folder / run->route.name;
        try {
            run->route = wire::read_route(file);
            run->spef = write_route_spef(settings.binary, settings.root, file, settings.ladder_segments,
                                         settings.folder);
            run->fine = fine_line(run->route, settings.fine_segments);
            std::vector<std::string> nets;
            for (const wire::Line& line : run->route.lines)
                nets.push_back(line.name);
            for (const std::string& net : nets)
                run->spef.net(net);
            const std::map<std::string, std::string> receivers = spef_receivers(run->spef);
            for (const LadderCase& which : cases) {
                run->solved_stimuli.push_back(
                    table_stimulus(nets, receivers, settings.victim, which, driver, settings.slew, settings.thresholds));
                run->reference_stimuli.push_back(table_stimulus(nets, run->fine.receiver, settings.victim, which,
                                                                driver, settings.slew, settings.thresholds));
            }
            run->results.resize(cases.size());
            run->ready = true;
        } catch (const std::exception& error) {
            const std::string message = error.what();
            log.fail(message.rfind("route " + run->route.name, 0) == 0 ? message
                                                                     : "route " + run->route.name + ": " + message);
        }
        runs.push_back(std::move(run));
    }
    for (const std::string& needed : settings.required)
        if (std::none_of(runs.begin(), runs.end(), [&](const auto& run) { return run->route.name == needed; }))
            log.fail("route " + needed + " is missing from " + settings.routes.string());
    result.routes = static_cast<int>(runs.size());
    log.say("wrote " + std::to_string(runs.size()) + " routes as " + std::to_string(settings.ladder_segments)
        + " L segments with " + settings.binary.string() + ", and their fine lines of "
        + std::to_string(settings.fine_segments) + " sections");

    // queue one ngspice deck a route, then the solver cases
    spice::Pool pool(settings.workers);
    std::vector<std::function<void()>> tasks;
    for (auto& owned : runs) {
        RouteRun* run = owned.get();
        if (!run->ready)
            continue;
        tasks.push_back([run, &cases, &settings, &pool, &log, &result] {
            std::vector<ReferenceCase> reference;
            for (std::size_t index = 0; index < cases.size(); ++index)
                reference.push_back({cases[index].name, run->reference_stimuli[index]});
            const std::string title = run->route.name + " fine line of " + std::to_string(settings.fine_segments);
            try {
                std::string deck = render_table_deck(run->fine, reference, settings.thresholds, title);
                spice::RunResult ran = pool.run(run->folder / "ngspice", deck, static_cast<int>(reference.size()));
                log.spent(result.ngspice_seconds, ran.seconds);
                check_exit(ran);
                run->reference = read_table_reference(ran.output, run->fine, reference);
            } catch (const std::exception& error) {
                log.fail("route " + run->route.name + ", ngspice: " + error.what());
            }
        });
    }
    for (auto& owned : runs) {
        RouteRun* run = owned.get();
        if (!run->ready)
            continue;
        for (std::size_t index = 0; index < cases.size(); ++index)
            tasks.push_back([run, index, &cases, &settings, &log, &result] {
                try {
                    const auto begin = std::chrono::steady_clock::now();
                    run->results[index] = solver::simulate(run->spef, run->solved_stimuli[index],
                                                           mode_for(cases[index].switching),
                                                           solver::Method::Trapezoidal, settings.thresholds);
                    log.spent(result.solver_seconds, seconds_since(begin));
                } catch (const std::exception& error) {
                    log.fail("route " + run->route.name + ", " + cases[index].name + ", solver: " + error.what());
                }
            });
    }
    log.say("running " + std::to_string(tasks.size()) + " tasks on " + std::to_string(settings.workers) + " workers");
    spice::run_tasks(tasks, settings.workers);

    // compare every case
    for (const auto& run : runs) {
        if (!run->ready || run->reference.size() != cases.size())
            continue;
        for (std::size_t index = 0; index < cases.size(); ++index) {
            if (!run->results[index])
                continue;
            Comparison base;
            base.route = run->route.name;
            base.segment = "L";
            base.segments = settings.ladder_segments;
            base.method = solver::method_name(solver::Method::Trapezoidal);
            base.driver = driver.stage.cell;
            base.case_name = cases[index].name;
            WidthsLeftOut widths;
            try {
                compare_case(*run->results[index], run->reference[index], run->spef, run->solved_stimuli[index],
                             settings.thresholds.vdd, base, result.comparisons, widths);
                if (widths.neither > 0)
                    throw std::runtime_error(std::to_string(widths.neither)
                                             + " glitch widths that neither run sees come back across half height");
                ++result.cases;
            } catch (const std::exception& error) {
                log.fail("route " + run->route.name + ", " + cases[index].name + ": " + error.what());
            }
        }
    }
    result.failures = log.failures();
    result.wall_seconds = seconds_since(started);
    log.say("ran " + std::to_string(pool.decks()) + " ngspice decks (" + std::to_string(pool.points())
        + " transients) and the solver cases in " + spice::short_number(result.wall_seconds) + " s");
    return result;
}

LadderWorst ladder_worst(const std::vector<Comparison>& comparisons)
{
    LadderWorst found;
    found.overall = &worst(comparisons);
    found.by_route = worst_by(comparisons, [](const Comparison& comparison) { return comparison.route; });
    found.by_case = worst_by(comparisons, [](const Comparison& comparison) { return comparison.case_name; });
    return found;
}

void print_ladder_bench(const LadderBenchResult& result, std::ostream& out)
{
    std::vector<std::string> extra;
    if (result.comparisons.empty())
        extra.push_back("nothing was compared");
    if (print_failures("bench-ladder", result.failures, extra, out))
        return;

    // print the worst by route and by case
    const LadderWorst found = ladder_worst(result.comparisons);
    out << "worst case by route\n" << comparison_header();
    for (const auto& [route, comparison] : found.by_route)
        out << comparison_row(route, *comparison);
    out << "worst route by case\n" << comparison_header();
    for (const LadderCase& which : ladder_cases())
        if (found.by_case.count(which.name))
            out << comparison_row(which.name, *found.by_case.at(which.name));
    out << result.comparisons.size() << " figures compared over " << result.cases << " cases of " << result.routes
        << " routes\n";

    // print figures
    char line[256];
    auto figure = [&](const std::string& name, double value) {
        std::snprintf(line, sizeof line, "%s = %.6g\n", name.c_str(), value);
        out << line;
    };
    figure("worst_share", found.overall->share);
    figure("cases", result.cases);
    figure("solver_seconds", result.solver_seconds);
    figure("ngspice_seconds", result.ngspice_seconds);
    figure("wall_seconds", result.wall_seconds);
    out.flush();
}

}
