// ngspice batch runs
#include "characterise/runner.h"

#include "characterise/deck.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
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

std::string deck_key(const std::string& folder, const std::string& spinit, const std::string& root) {
    std::string deck = read_text((fs::path(folder) / "deck.sp").string());

    // every included file's text, then the deck with the root taken out
    std::string material = read_text(spinit);
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind(".include \"", 0) != 0) continue;
        const std::size_t end = line.find('"', 10);
        if (end == std::string::npos) throw std::runtime_error(folder + "/deck.sp: garbled include '" + line + "'");
        material += read_text(line.substr(10, end - 10));
    }
    for (auto at = deck.find(root); !root.empty() && at != std::string::npos; at = deck.find(root, at))
        deck.replace(at, root.size(), "$ROOT");
    material += deck;

    // FNV-1a, 64 bits
    std::uint64_t hash = 1469598103934665603ull;
    for (unsigned char symbol : material) {
        hash ^= symbol;
        hash *= 1099511628211ull;
    }
    char text[17];
    std::snprintf(text, sizeof text, "%016llx", static_cast<unsigned long long>(hash));
    return text;
}

CachedRuns run_decks_cached(const std::vector<std::string>& folders, int jobs, const std::string& job_file,
                            const std::string& spinit, const std::string& cache, const std::string& root,
                            const std::string& simulator) {
    CachedRuns runs;
    runs.seconds.assign(folders.size(), 0.0);
    std::vector<std::string> missing;
    std::vector<std::size_t> missing_index;
    for (std::size_t index = 0; index < folders.size(); ++index) {
        runs.keys.push_back(deck_key(folders[index], spinit, root));
        const fs::path cached = fs::path(cache) / runs.keys.back() / "run.log";
        runs.cached.push_back(!cache.empty() && fs::exists(cached));
        if (runs.cached.back()) {
            fs::copy_file(cached, fs::path(folders[index]) / "run.log", fs::copy_options::overwrite_existing);
            ++runs.hits;
        } else {
            missing.push_back(folders[index]);
            missing_index.push_back(index);
        }
    }
    if (missing.empty()) return runs;
    const auto seconds = run_decks(missing, jobs, job_file, spinit, simulator);
    for (std::size_t index = 0; index < missing.size(); ++index) runs.seconds[missing_index[index]] = seconds[index];
    return runs;
}

void keep_run(const std::string& folder, const std::string& cache, const std::string& key) {
    const fs::path stored = fs::path(cache) / key;
    fs::create_directories(stored);
    fs::copy_file(fs::path(folder) / "deck.sp", stored / "deck.sp", fs::copy_options::overwrite_existing);
    fs::copy_file(fs::path(folder) / "run.log", stored / "run.log", fs::copy_options::overwrite_existing);
}

}  // namespace esker::characterise
