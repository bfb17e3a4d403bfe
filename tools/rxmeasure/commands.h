// rxmeasure subcommands
#pragma once

#include "options.h"

#include <ostream>
#include <string>
#include <vector>

namespace rxmeasure {

// Runs one subcommand and returns its exit code (2 on unusable input)
int run_rxmeasure(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);

void print_figure(std::ostream& out, const std::string& name, double value);

void command_prbs(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);
void command_pwl(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);
void command_eye(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);
void command_bits(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);
void command_energy(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);
void command_pi(const std::vector<std::string>& args, std::ostream& out, std::ostream& log);

}  // namespace rxmeasure
