// Stack report
#include "stack/stack.h"

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <iomanip>
#include <map>
#include <sstream>

namespace esker::stack {

namespace {

std::string row(const char* format, ...) __attribute__((format(printf, 1, 2)));

std::string row(const char* format, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return std::string(buffer) + "\n";
}

std::string height(double z) {
    if (std::isinf(z))
        return "inf";
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4f", z);
    return buffer;
}

std::string short_source(const TechLine& line) {
    const std::size_t slash = line.file.rfind('/');
    return (slash == std::string::npos ? line.file : line.file.substr(slash + 1)) + ":" +
           std::to_string(line.number);
}

}  // namespace

std::string stack_report(const Stack& stack) {
    std::ostringstream out;
    const std::string variant = stack.variant.empty() ? "nominal ()" : "(" + stack.variant + ")";

    // Print the title and source
    out << "Dielectric stack from the Magic tech file\n";
    out << "tech file  " << stack.tech_path << "\n";
    out << "variant    " << variant << "\n\n";

    // List the planes
    out << row("%-6s %10s %10s %14s", "plane", "bottom um", "top um", "sheet ohm/sq");
    for (const Plane& plane : stack.planes)
        out << row("%-6s %10.4f %10.4f %14.4f", plane.name.c_str(), plane.bottom, plane.top,
                   plane.sheet_resistance);
    out << "\n";

    // List the slabs
    out << row("%-18s %10s %10s %8s  %s", "slab", "bottom um", "top um", "eps r", "source");
    for (const Slab& slab : stack.slabs)
        out << row("%-18s %10s %10s %8.3f  %s", slab.name.c_str(), height(slab.bottom).c_str(),
                   height(slab.top).c_str(), slab.permittivity, slab.source.c_str());
    out << "\n";

    // Print the assumptions
    out << "assumptions\n";
    for (const std::string& assumption : stack.assumptions)
        out << "  " << assumption << "\n";
    out << "\n";

    // Compare every plate line with the stack
    out << row("%-6s %-10s %10s %10s %9s  %-8s  %s", "upper", "lower", "tech", "stack", "error %", "role",
               "line");
    for (const PlateLine& line : stack.plate_lines) {
        // Print a rounding residue of a used line as 0.000 rather than -0.000
        const double percent = 100.0 * line.relative_error;
        out << row("%-6s %-10s %10.3f %10.3f %9.3f  %-8s  %s", line.upper.c_str(),
                   line.lower.empty() ? "substrate" : line.lower.c_str(), line.capacitance,
                   line.stack_capacitance, std::fabs(percent) < 5e-4 ? 0.0 : percent,
                   line.used ? "used" : "residual", short_source(line.line).c_str());
    }
    out << "plate capacitance in aF/um^2\n";

    // lines kept but not used by the stack, counted by keyword
    std::map<std::string, int> kept;
    for (const auto& line : stack.other_lines) {
        std::istringstream words(line.text);
        std::string keyword;
        words >> keyword;
        ++kept[keyword];
    }
    out << "\nother extract lines of this variant, kept and not used (" << stack.other_lines.size() << ")\n";
    for (const auto& [keyword, count] : kept) out << "  " << std::left << std::setw(20) << keyword << std::right << count << '\n';
    return out.str();
}

}  // namespace esker::stack
