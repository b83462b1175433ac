// ngspice batch runs
#pragma once

#include <string>
#include <vector>

namespace esker::characterise {

// Writes one command line per run folder into job_file and runs them with
// xargs -P, each simulator on one thread in its own folder (deck.sp to
// run.log) after the kit's spinit, and returns each run's wall time in
// seconds. Throws when the simulator is not on PATH or the spinit can't be
// read; a run that fails shows up as missing measures in its log.
std::vector<double> run_decks(const std::vector<std::string>& folders, int jobs, const std::string& job_file,
                              const std::string& spinit, const std::string& simulator = "ngspice");

// The key of a deck's results: its text with the project root taken out, the text of every
// file it includes and the spinit, hashed, so that a copy of the project elsewhere finds the
// same key. Throws when an included file can't be read.
std::string deck_key(const std::string& folder, const std::string& spinit, const std::string& root);

// As run_decks, but a deck whose key has a run.log in the cache folder gets that log copied
// instead of a run (its time is 0). The caller keeps a run's log with keep_run once it has
// read every value it needs from it, so that a broken run is never kept.
struct CachedRuns {
    std::vector<double> seconds;
    std::vector<std::string> keys;
    std::vector<bool> cached;
    int hits = 0;
};
CachedRuns run_decks_cached(const std::vector<std::string>& folders, int jobs, const std::string& job_file,
                            const std::string& spinit, const std::string& cache, const std::string& root,
                            const std::string& simulator = "ngspice");
void keep_run(const std::string& folder, const std::string& cache, const std::string& key);

}  // namespace esker::characterise
