#pragma once

#include <cstdint>
#include <memory>

#include "controller.h"

class VerilatedContext;
class Vwicta_ctrl;

namespace wicta {

// wicta_ctrl as Verilator builds it. Registers that reset does not clear start from seeded random values.
class VerilatedController : public Controller {
 public:
  explicit VerilatedController(std::uint64_t seed);
  ~VerilatedController() override;

  void eval() override;

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vwicta_ctrl> top_;
};

// Ports in, one evaluation, ports out, for either Verilated build of wicta_ctrl
template <class Top>
void evaluate(Top& top, ControllerPorts& ports) {
  top.ref_clk = ports.ref_clk;
  top.rst_n = ports.rst_n;
  top.div8_clk = ports.div8_clk;
  top.tdc_pol = ports.tdc_pol;
  top.tdc_code = ports.tdc_code;
  top.reg_addr = ports.reg_addr;
  top.reg_wdata = ports.reg_wdata;
  top.reg_we = ports.reg_we;
  top.eval();
  ports.reg_rdata = top.reg_rdata;
  ports.coarse = top.coarse;
  ports.fine = top.fine;
  ports.lock = top.lock;
  ports.ref_lost = top.ref_lost;
}

}  // namespace wicta
