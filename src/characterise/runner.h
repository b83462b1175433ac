// ngspice batch runs
#pragma once

#include <string>
#include <vector>

namespace esker::characterise {

// Writes one command line per run folder into job_file and runs them with
// xargs -P, each ngspice on one thread in its own folder (deck.sp to run.log)
// after the kit's spinit. Throws when ngspice is not on PATH or the spinit
// can't be read; a run that fails shows up as missing measures in its log.
void run_decks(const std::vector<std::string>& folders, int jobs, const std::string& job_file,
               const std::string& spinit);

}  // namespace esker::characterise
