#include "registers.h"

namespace wicta::reg {

Status decode_status(std::uint16_t word) {
  Status status;
  status.state = static_cast<State>(word & 0xf);
  status.step = (word >> 4) & 0x3;
  status.lock = (word >> 6) & 1;
  status.hold = (word >> 7) & 1;
  status.calibrated = (word >> 8) & 1;
  status.gear = (word >> 9) & 1;
  status.fail = static_cast<Fail>((word >> 10) & 0x7);
  status.slipped = (word >> 13) & 1;
  status.recalibrated = (word >> 14) & 1;
  return status;
}

std::string state_name(State state) {
  static const char* const names[] = {"RESET", "BIAS", "BAND", "TDCCAL", "ACQUIRE",
                                      "TRACK", "LOCKED", "HOLD", "RELOCK", "FAIL"};
  const int index = static_cast<int>(state);
  return index >= 0 && index < 10 ? names[index] : "state " + std::to_string(index);
}

std::string fail_name(Fail fail) {
  static const char* const names[] = {"none", "span out of range", "span coverage", "fine gain", "band",
                                      "integral at an end", "no lock", "conversion time"};
  const int index = static_cast<int>(fail);
  return index >= 0 && index < 8 ? names[index] : "reason " + std::to_string(index);
}

}  // namespace wicta::reg
