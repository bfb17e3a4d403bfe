// Model bench
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace rxmodel {

// rxmodel model --char DIR [--out DIR] [--words N]; returns the exit status
int run_model_bench(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);

}  // namespace rxmodel
