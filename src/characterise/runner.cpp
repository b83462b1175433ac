// ngspice batch runs
#include "characterise/runner.h"

#include "characterise/deck.h"

#include <cstdlib>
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

void run_decks(const std::vector<std::string>& folders, int jobs, const std::string& job_file,
               const std::string& spinit) {
    if (std::system("command -v ngspice > /dev/null 2>&1") != 0)
        throw std::runtime_error("ngspice is not on PATH");
    if (jobs < 1) throw std::runtime_error("jobs must be at least 1");

    // the kit's settings and one thread a run, in each folder's own .spiceinit
    std::string init = read_text(spinit) + "set num_threads=1\n";
    std::ostringstream lines;
    for (const auto& folder : folders) {
        write_text((fs::path(folder) / ".spiceinit").string(), init);
        lines << "cd " << quoted(fs::absolute(folder).string())
              << " && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1\n";
    }
    fs::create_directories(fs::path(job_file).parent_path());
    write_text(job_file, lines.str());

    // ngspice's own exit status is not trusted, the logs are parsed instead
    std::string command = "xargs -d '\\n' -n 1 -P " + std::to_string(jobs) + " sh -c < " + quoted(job_file);
    int status = std::system(command.c_str());
    if (status == -1) throw std::runtime_error("could not start xargs for " + job_file);
}

}  // namespace esker::characterise
