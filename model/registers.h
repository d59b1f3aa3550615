#pragma once

#include <cstdint>
#include <string>

namespace wicta::reg {

// ADDRESSES
constexpr int kControl = 0x0;
constexpr int kStatus = 0x1;
constexpr int kStart = 0x2;
constexpr int kBank = 0x3;
constexpr int kGains = 0x4;
constexpr int kWindows = 0x5;
constexpr int kSpan = 0x6;
constexpr int kGainScale = 0x7;
constexpr int kGainReference = 0x8;
constexpr int kFineGain = 0x9;
constexpr int kStepUp = 0xa;
constexpr int kStepDown = 0xb;
constexpr int kHops = 0xc;
constexpr int kCount = 0xd;
constexpr int kLocks = 0xe;
constexpr int kOffset = 0xf;
constexpr int kRegisters = 16;

// CONTROL BITS
constexpr std::uint16_t kEnable = 1 << 0;
constexpr std::uint16_t kStartPulse = 1 << 1;
constexpr std::uint16_t kPreset = 1 << 2;
constexpr std::uint16_t kHopEnable = 1 << 3;
constexpr std::uint16_t kTargetAuto = 1 << 4;
constexpr int kTargetShift = 5;
constexpr std::uint16_t kControlReset = kEnable | kHopEnable | kTargetAuto | (10 << kTargetShift);

enum class State { kReset = 0, kBias, kBand, kTdcCal, kAcquire, kTrack, kLocked, kHold, kRelock, kFail };

enum class Fail { kNone = 0, kSpanRange, kSpanCoverage, kGain, kBand, kRange, kLock, kConversionTime };

struct Status {
  State state = State::kReset;
  int step = 0;
  bool lock = false;
  bool hold = false;
  bool calibrated = false;
  bool gear = false;
  Fail fail = Fail::kNone;
  bool slipped = false;
  bool recalibrated = false;
};

Status decode_status(std::uint16_t word);
std::string state_name(State state);
std::string fail_name(Fail fail);

inline std::uint16_t start_word(int band, int fine) { return static_cast<std::uint16_t>((fine << 8) | band); }
inline int bank_coarse(std::uint16_t word) { return word & 0x1f; }
inline int bank_fine(std::uint16_t word) { return word >> 8; }
inline int span_value(std::uint16_t word) { return word & 0x1f; }
inline int smallest_value(std::uint16_t word) { return (word >> 5) & 0x1f; }
inline int codes_value(std::uint16_t word) { return word >> 10; }
inline std::uint16_t span_word(int span, int smallest) { return static_cast<std::uint16_t>((smallest << 5) | span); }
inline int hop_count(std::uint16_t word) { return word & 0xff; }

}  // namespace wicta::reg
