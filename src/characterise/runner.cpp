// ngspice batch runs
#include "characterise/runner.h"

#include "characterise/deck.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <filesystem>
#include <sstream>
#include <stdexcept>

namespace esker::characterise {

namespace fs = std::filesystem;

namespace {

std::string quoted(const std::string& text) {
    std::string result = "'";
    for (char symbol : text) result += symbol == '\'' ? std::string("'\\''") : std::string(1, symbol);
    return result + "'";
}

}  // namespace

std::vector<double> run_decks(const std::vector<std::string>& folders, int jobs, const std::string& job_file,
                              const std::string& spinit, const std::string& simulator) {
    if (std::system(("command -v " + quoted(simulator) + " > /dev/null 2>&1").c_str()) != 0)
        throw std::runtime_error(simulator + " is not on PATH");
    if (jobs < 1) throw std::runtime_error("jobs must be at least 1");

    // the kit's settings and one thread a run, in each folder's own .spiceinit
    std::string init = read_text(spinit) + "set num_threads=1\n";
    std::ostringstream lines;
    for (const auto& folder : folders) {
        write_text((fs::path(folder) / ".spiceinit").string(), init);
        lines << "cd " << quoted(fs::absolute(folder).string()) << " && date +%s.%N > times && OMP_NUM_THREADS=1 "
              << quoted(simulator) << " -b deck.sp > run.log 2>&1; date +%s.%N >> times\n";
    }
    fs::create_directories(fs::path(job_file).parent_path());
    write_text(job_file, lines.str());

    // ngspice's own exit status is not trusted, the logs are parsed instead
    std::string command = "xargs -d '\\n' -n 1 -P " + std::to_string(jobs) + " sh -c < " + quoted(job_file);
    int status = std::system(command.c_str());
    if (status == -1) throw std::runtime_error("could not start xargs for " + job_file);

    // wall time of each run from the stamps around it; a run that never started
    // has none, and its missing log stops its cell
    std::vector<double> seconds;
    for (const auto& folder : folders) {
        double start = 0.0, end = 0.0;
        std::ifstream stamps(fs::path(folder) / "times");
        seconds.push_back(stamps >> start >> end ? end - start : std::nan(""));
    }
    return seconds;
}

}  // namespace esker::characterise
