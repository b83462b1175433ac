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

}  // namespace esker::characterise
