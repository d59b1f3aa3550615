#include <cstdio>
#include <cstdlib>
#include <exception>
#include <memory>
#include <stdexcept>
#include <string>

#include "Vwicta_ctrl.h"
#include "controller.h"
#include "loop.h"
#include "parameters.h"
#include "verilated.h"
#include "verilated_controller.h"
#include "verilated_vcd_c.h"

namespace {

using namespace wicta;

constexpr double kReset = 10e-9;
constexpr double kLockTimeout = 30e-6;
constexpr double kLockConfirm = 2e-6;  // as the logic bench's cold lock
constexpr int kSettleCycles = 64;

// wicta_ctrl with a VCD trace that is written only while open. Dump times rise by at least 1 ps, because
// the loop evaluates the controller more than once at one time when it reads a register.
class TracedController : public Controller {
 public:
  explicit TracedController(std::uint64_t seed) : context_(std::make_unique<VerilatedContext>()) {
    context_->randReset(2);
    context_->randSeed(static_cast<int>(seed % 2147483647ULL) + 1);
    context_->traceEverOn(true);
    top_ = std::make_unique<Vwicta_ctrl>(context_.get(), "wicta_ctrl");
  }

  ~TracedController() override {
    close();
    top_->final();
  }

  void open(const std::string& path, const Loop& loop) {
    loop_ = &loop;
    trace_ = std::make_unique<VerilatedVcdC>();
    top_->trace(trace_.get(), 99);
    trace_->set_time_unit("1ps");
    trace_->set_time_resolution("1ps");
    trace_->open(path.c_str());
    last_ps_ = static_cast<std::uint64_t>(loop.time() * 1e12);
    trace_->dump(last_ps_);
  }

  void close() {
    if (trace_) trace_->close();
    trace_.reset();
  }

  void eval() override {
    evaluate(*top_, ports);
    if (trace_) {
      const auto now = static_cast<std::uint64_t>(loop_->time() * 1e12);
      last_ps_ = now > last_ps_ ? now : last_ps_ + 1;
      trace_->dump(last_ps_);
    }
  }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vwicta_ctrl> top_;
  std::unique_ptr<VerilatedVcdC> trace_;
  const Loop* loop_ = nullptr;
  std::uint64_t last_ps_ = 0;
};

}  // namespace

// Cold lock from reset with noise on, as the logic bench's first case, then a VCD of the controller over
// a window of reference cycles in lock.
int main(int argc, char** argv) {
  if (argc != 4) {
    std::fprintf(stderr, "usage: wicta_activity PARAMETER_FILE VCD_FILE CYCLES\n");
    return 2;
  }
  try {
    const Parameters parameters = read_parameter_file(argv[1]);
    const int cycles = std::atoi(argv[3]);
    if (cycles < 1) throw std::runtime_error("CYCLES must be a positive number");

    TracedController controller(parameters.seed);
    LoopOptions options;
    options.noise = true;
    options.seed = parameters.seed;
    options.start_cycles = 2.5;
    options.reference_start_s = 0.3 * parameters.reference_period();
    Loop loop(parameters, controller, options);

    bool lock = false;
    long lock_low = 0;
    loop.on_reference = [&](const ReferenceEdge& edge) {
      lock = edge.lock;
      if (!edge.lock) ++lock_low;
    };
    loop.run_until(kReset);
    loop.set_reset(false);
    double lock_rise = -1;
    while (loop.time() < kLockTimeout) {
      const bool before = lock;
      loop.run_cycles(1);
      if (lock && !before) lock_rise = loop.time();
      if (!lock) lock_rise = -1;
      if (lock_rise >= 0 && loop.time() - lock_rise >= kLockConfirm) break;
    }
    if (lock_rise < 0 || loop.time() - lock_rise < kLockConfirm) throw std::runtime_error("no lock within 30 us");
    loop.run_cycles(kSettleCycles);

    const double start = loop.time();
    lock_low = 0;
    controller.open(argv[2], loop);
    loop.run_cycles(cycles);
    controller.close();
    std::printf("lock_us = %.4g\n", lock_rise * 1e6);
    std::printf("window_start_us = %.6g\n", start * 1e6);
    std::printf("window_us = %.6g\n", (loop.time() - start) * 1e6);
    std::printf("lock_low_cycles = %ld\n", lock_low);
    return lock_low == 0 ? 0 : 1;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "wicta_activity: %s\n", error.what());
    return 1;
  }
}
