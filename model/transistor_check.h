// Model eye and logic checks on the transistor lane's run
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace rxmodel {

// rxmodel wave --char DIR --channel NAME --boost B --bits N --out FILE [--step S]
int run_wave(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);

// rxmodel words --in FILE
int run_words(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);

}  // namespace rxmodel
