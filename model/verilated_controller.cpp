#include "verilated_controller.h"

#include "Vwicta_ctrl.h"
#include "verilated.h"

namespace wicta {

VerilatedController::VerilatedController(std::uint64_t seed) : context_(std::make_unique<VerilatedContext>()) {
  context_->randReset(2);
  context_->randSeed(static_cast<int>(seed % 2147483647ULL) + 1);
  top_ = std::make_unique<Vwicta_ctrl>(context_.get(), "wicta_ctrl");
}

VerilatedController::~VerilatedController() { top_->final(); }

void VerilatedController::eval() { evaluate(*top_, ports); }

}  // namespace wicta
