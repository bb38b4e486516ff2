// Boundary report and bench figures
#include "boundary/report.hpp"

#include <cstdio>
#include <map>
#include <ostream>
#include <sstream>

namespace epoxy::boundary {

namespace {

std::string format(double value, const char* pattern = "%.4g")
{
    if (std::isnan(value))
        return "";
    char text[48];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// the figures of a sink: name, value in report units, unit, words for the Markdown table
struct Figure {
    const char* name;
    const char* words;
    const char* unit;
    double SinkFigures::*member;
    double scale;
};

const Figure switching_figures[] = {
    {"delay_in", "delay to receiver input", "ps", &SinkFigures::delay_in, 1e12},
    {"delay_out", "delay to receiver output", "ps", &SinkFigures::delay_out, 1e12},
    {"slew_in", "slew at receiver input", "ps", &SinkFigures::slew_in, 1e12},
    {"slew_out", "slew at receiver output", "ps", &SinkFigures::slew_out, 1e12},
};

const Figure glitch_figures[] = {
    {"glitch_peak", "glitch peak at receiver input", "V", &SinkFigures::peak, 1},
    {"glitch_width", "glitch width at half height", "ps", &SinkFigures::width, 1e12},
    {"output_peak", "receiver output peak, the way the glitch drives it", "V", &SinkFigures::output_peak, 1},
};

bool is_glitch(const std::string& name)
{
    return boundary_case(name).switching == Switching::Glitch;
}

const CaseResult* find_case(const ViewResult& view, const std::string& name)
{
    for (const CaseResult& entry : view.cases)
        if (entry.name == name)
            return &entry;
    return nullptr;
}

const SinkFigures* find_sink(const CaseResult& entry, const std::string& sink)
{
    for (const SinkFigures& figures : entry.sinks)
        if (figures.sink == sink)
            return &figures;
    return nullptr;
}

// the quiet case of the same victim edge
std::string quiet_of(const std::string& name)
{
    return "quiet_" + edge_name(boundary_case(name).edge);
}

std::string csv_field(const std::string& text)
{
    if (text.find_first_of(",\"\n") == std::string::npos)
        return text;
    std::string quoted = "\"";
    for (char letter : text)
        quoted += letter == '"' ? std::string("\"\"") : std::string(1, letter);
    return quoted + "\"";
}

void judge(Worst& worst, double share, const std::string& where)
{
    if (std::isnan(worst.share) || share > worst.share) {
        worst.share = share;
        worst.where = where;
    }
}

}

const ViewResult* PinRun::view(const std::string& name) const
{
    for (const ViewResult& result : views)
        if (result.view == name)
            return &result;
    return nullptr;
}

std::vector<ReportRow> report_rows(const std::vector<PinRun>& runs)
{
    std::vector<ReportRow> rows;
    for (const PinRun& run : runs) {
        std::string note;
        for (const std::string& mark : run.marks)
            note += (note.empty() ? "" : "; ") + mark;
        auto failed = [&](ReportRow row, const std::string& reason) {
            row.figure = "failed";
            row.note = reason;
            rows.push_back(row);
        };
        ReportRow base{run.pin.name, run.kit, run.corner, "", "", "", "", NAN, "", note};
        if (!run.failure.empty()) {
            failed(base, run.failure);
            continue;
        }
        for (const ViewResult& view : run.views) {
            ReportRow view_row = base;
            view_row.view = view.view;
            if (!view.failure.empty()) {
                failed(view_row, view.failure);
                continue;
            }
            for (const CaseResult& entry : view.cases) {
                ReportRow case_row = view_row;
                case_row.case_name = entry.name;
                if (!entry.failure.empty()) {
                    failed(case_row, entry.failure);
                    continue;
                }
                const bool glitch = is_glitch(entry.name);
                for (const SinkFigures& figures : entry.sinks) {
                    ReportRow row = case_row;
                    row.sink = figures.sink;
                    if (glitch) {
                        for (const Figure& figure : glitch_figures) {
                            row.figure = figure.name;
                            row.value = figures.*figure.member * figure.scale;
                            row.unit = figure.unit;
                            rows.push_back(row);
                        }
                        continue;
                    }
                    for (const Figure& figure : switching_figures) {
                        row.figure = figure.name;
                        row.value = figures.*figure.member * figure.scale;
                        row.unit = figure.unit;
                        rows.push_back(row);
                    }

                    // delta delay against the quiet case of the same edge
                    if (boundary_case(entry.name).switching == Switching::Quiet)
                        continue;
                    const CaseResult* quiet = find_case(view, quiet_of(entry.name));
                    const SinkFigures* still = quiet ? find_sink(*quiet, figures.sink) : nullptr;
                    if (!still)
                        continue;
                    row.unit = "ps";
                    row.figure = "delta_in";
                    row.value = (figures.delay_in - still->delay_in) * 1e12;
                    rows.push_back(row);
                    row.figure = "delta_out";
                    row.value = (figures.delay_out - still->delay_out) * 1e12;
                    rows.push_back(row);
                }
            }
        }
    }
    return rows;
}

std::string report_csv(const std::vector<ReportRow>& rows)
{
    std::ostringstream out;
    out << "pin,kit,corner,view,case,sink,figure,value,unit,note\n";
    for (const ReportRow& row : rows)
        out << csv_field(row.pin) << "," << row.kit << "," << row.corner << "," << row.view << "," << row.case_name
            << "," << csv_field(row.sink) << "," << row.figure << "," << format(row.value, "%.6g") << "," << row.unit
            << "," << csv_field(row.note) << "\n";
    return out.str();
}

std::string report_markdown(const std::string& run_name, const std::vector<PinRun>& runs)
{
    std::ostringstream out;
    out << "# Boundary pins of run " << run_name << "\n\n"
        << "Delays run from the victim driver's input threshold crossing, slews are divided by the library's "
           "slew derate, and glitch peaks are signed excursions from the held level. The model view is the solver "
           "with the characterised table stages, the reference view ngspice on the extracted cells and the SPEF "
           "element by element. The error is (model - reference) / reference for times and (model - reference) "
           "over VDD for levels. The static views are not built yet.\n";
    for (const PinRun& run : runs) {
        out << "\n## " << run.pin.name << ", " << run.kit << " " << run.corner << "\n\n";
        out << "| item | value |\n|---|---|\n"
            << "| SPEF | " << run.pin.spef.string() << " |\n"
            << "| victim | " << run.pin.victim << " |\n"
            << "| driver | " << cell_pin_text(run.pin.driver) << " |\n"
            << "| receiver | " << cell_pin_text(run.pin.receiver) << " |\n"
            << "| aggressor driver | "
            << cell_pin_text(run.pin.aggressor_driver.cell.empty() ? run.pin.driver : run.pin.aggressor_driver) << " |\n"
            << "| aggressor receiver | "
            << cell_pin_text(run.pin.aggressor_receiver.cell.empty() ? run.pin.receiver : run.pin.aggressor_receiver)
            << " |\n"
            << "| slew, load | " << format(run.pin.slew * 1e12) << " ps, " << format(run.pin.load * 1e15) << " fF |\n";
        for (const std::string& mark : run.marks)
            out << "| left out of the written library | " << mark << " |\n";
        if (!run.failure.empty()) {
            out << "\nFailed: " << run.failure << "\n";
            continue;
        }
        for (const ViewResult& view : run.views)
            if (!view.failure.empty())
                out << "\nThe " << view.view << " view failed: " << view.failure << "\n";

        const ViewResult* model = run.view("model");
        const ViewResult* reference = run.view("reference");
        out << "\n| case | sink | figure | model | reference | error |\n|---|---|---|---|---|---|\n";
        for (const BoundaryCase& entry : boundary_cases()) {
            const CaseResult* model_case = model && model->failure.empty() ? find_case(*model, entry.name) : nullptr;
            const CaseResult* reference_case =
                reference && reference->failure.empty() ? find_case(*reference, entry.name) : nullptr;
            for (const CaseResult* failed : {model_case, reference_case})
                if (failed && !failed->failure.empty())
                    out << "| " << entry.name << " | | failed | " << (failed == model_case ? "model: " : "reference: ")
                        << failed->failure << " | | |\n";
            const CaseResult* any = model_case && model_case->failure.empty()           ? model_case
                                    : reference_case && reference_case->failure.empty() ? reference_case
                                                                                        : nullptr;
            if (!any)
                continue;
            const bool glitch = entry.switching == Switching::Glitch;
            for (const SinkFigures& sink : any->sinks) {
                const SinkFigures* left = model_case && model_case->failure.empty() ? find_sink(*model_case, sink.sink)
                                                                                    : nullptr;
                const SinkFigures* right =
                    reference_case && reference_case->failure.empty() ? find_sink(*reference_case, sink.sink) : nullptr;
                auto line = [&](const Figure& figure) {
                    double a = left ? left->*figure.member * figure.scale : NAN;
                    double b = right ? right->*figure.member * figure.scale : NAN;
                    std::string error;
                    if (!std::isnan(a) && !std::isnan(b)) {
                        if (std::string(figure.unit) == "V")
                            error = format(100 * (a - b) / run.vdd, "%+.2f") + "% of VDD";
                        else if (b != 0)
                            error = format(100 * (a - b) / b, "%+.2f") + "%";
                    }
                    out << "| " << entry.name << " | " << sink.sink << " | " << figure.words << " (" << figure.unit
                        << ") | " << format(a) << " | " << format(b) << " | " << error << " |\n";
                };
                if (glitch) {
                    for (const Figure& figure : glitch_figures)
                        line(figure);
                    continue;
                }
                for (const Figure& figure : switching_figures)
                    line(figure);
                if (entry.switching == Switching::Quiet)
                    continue;

                // the delta delay against the quiet case of the same edge, in each view
                auto delta = [&](const ViewResult* view, double SinkFigures::*member) -> double {
                    const CaseResult* moving = view && view->failure.empty() ? find_case(*view, entry.name) : nullptr;
                    const CaseResult* still =
                        view && view->failure.empty() ? find_case(*view, quiet_of(entry.name)) : nullptr;
                    if (!moving || !still || !moving->failure.empty() || !still->failure.empty())
                        return NAN;
                    const SinkFigures* a = find_sink(*moving, sink.sink);
                    const SinkFigures* b = find_sink(*still, sink.sink);
                    return a && b ? (a->*member - b->*member) * 1e12 : NAN;
                };
                for (auto [member, words] : {std::pair{&SinkFigures::delay_in, "delta delay to receiver input"},
                                             std::pair{&SinkFigures::delay_out, "delta delay to receiver output"}}) {
                    double a = delta(model, member), b = delta(reference, member);
                    std::string error = std::isnan(a) || std::isnan(b) ? "" : format(a - b, "%+.2f") + " ps";
                    out << "| " << entry.name << " | " << sink.sink << " | " << words << " (ps) | " << format(a)
                        << " | " << format(b) << " | " << error << " |\n";
                }
            }
        }
    }
    return out.str();
}

BenchFigures bench_figures(const std::vector<PinRun>& runs)
{
    BenchFigures result;
    for (const PinRun& run : runs) {
        const std::string label = run.pin.name + " " + run.kit + " " + run.corner;
        if (!run.failure.empty()) {
            result.failures.push_back(label + ": " + run.failure);
            continue;
        }
        const ViewResult* model = run.view("model");
        const ViewResult* reference = run.view("reference");
        bool usable = true;
        for (auto [view, name] : {std::pair{model, "model"}, std::pair{reference, "reference"}}) {
            if (!view) {
                result.failures.push_back(label + ": no " + std::string(name) + " view");
                usable = false;
            } else if (!view->failure.empty()) {
                result.failures.push_back(label + ", " + name + " view: " + view->failure);
                usable = false;
            }
        }
        if (!usable)
            continue;

        for (const BoundaryCase& entry : boundary_cases()) {
            const CaseResult* left = find_case(*model, entry.name);
            const CaseResult* right = find_case(*reference, entry.name);
            if (!left || !right) {
                result.failures.push_back(label + ", " + entry.name + ": missing in a view");
                continue;
            }
            if (!left->failure.empty() || !right->failure.empty()) {
                if (!left->failure.empty())
                    result.failures.push_back(label + ", " + entry.name + ", model: " + left->failure);
                if (!right->failure.empty())
                    result.failures.push_back(label + ", " + entry.name + ", reference: " + right->failure);
                continue;
            }
            if (left->sinks.size() != right->sinks.size()) {
                result.failures.push_back(label + ", " + entry.name + ": the views measured different sinks");
                continue;
            }
            for (const SinkFigures& sink : left->sinks) {
                const SinkFigures* other = find_sink(*right, sink.sink);
                const std::string where = label + ", " + entry.name + ", sink " + sink.sink;
                if (!other) {
                    result.failures.push_back(where + ": the reference did not measure this sink");
                    continue;
                }
                ++result.compared;
                if (entry.switching == Switching::Glitch) {
                    double share = std::fabs(sink.peak - other->peak) / (glitch_bound * run.vdd);
                    if (std::isnan(share)) {
                        result.failures.push_back(where + ": a glitch peak is not a number");
                        continue;
                    }
                    judge(result.glitch, share,
                          where + ": peak " + format(sink.peak * 1e3) + " mV against " + format(other->peak * 1e3)
                              + " mV");
                    continue;
                }
                double share = std::fabs(sink.delay_out - other->delay_out) / std::fabs(other->delay_out);
                if (std::isnan(share) || !(other->delay_out != 0)) {
                    result.failures.push_back(where + ": a delay to the receiver output is not a number");
                    continue;
                }
                const std::string text = where + ": delay " + format(sink.delay_out * 1e12) + " ps against "
                                         + format(other->delay_out * 1e12) + " ps";
                if (entry.switching == Switching::Quiet)
                    judge(result.quiet, share / quiet_bound, text);
                else
                    judge(result.switching, share / switching_bound, text);
            }
        }
    }
    if (result.failures.empty() && result.compared == 0)
        result.failures.push_back("no pin was compared");
    return result;
}

void print_bench_figures(const BenchFigures& figures, std::ostream& out)
{
    if (!figures.failures.empty()) {
        out << "bench-boundary: " << figures.failures.size() << " failed:\n";
        for (const std::string& failure : figures.failures)
            out << "  " << failure << "\n";
        return;
    }
    out << "bench-boundary: worst quiet path " << figures.quiet.where << "\n"
        << "bench-boundary: worst switching " << figures.switching.where << "\n"
        << "bench-boundary: worst glitch " << figures.glitch.where << "\n"
        << "compared = " << figures.compared << "\n"
        << "quiet_worst_share = " << format(figures.quiet.share, "%.6g") << "\n"
        << "switching_worst_share = " << format(figures.switching.share, "%.6g") << "\n"
        << "glitch_worst_share = " << format(figures.glitch.share, "%.6g") << "\n";
}

}
