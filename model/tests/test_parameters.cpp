#include <gtest/gtest.h>

#include "fixtures.h"

namespace wicta {
namespace {

using test::parameter_text;
using test::parse;
using test::simple_values;

// The message must name the key, and the line where there is one.
void expect_error(const std::string& text, const std::string& key, const std::string& line) {
  try {
    parse(text);
    FAIL() << "no error for " << key;
  } catch (const ParameterError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("'" + key + "'"), std::string::npos) << message;
    if (!line.empty()) {
      EXPECT_NE(message.find("test.txt:" + line + ":"), std::string::npos) << message;
    }
  }
}

// Line of a key in parameter_text, which writes the keys in sorted order after one comment line.
std::string line_of(const std::string& key) {
  int line = 2;
  for (const auto& [name, value] : simple_values()) {
    if (name == key) return std::to_string(line);
    ++line;
  }
  return "?";
}

TEST(Parameters, ReadsUnitsAndArrays) {
  const Parameters p = test::simple_parameters();
  EXPECT_DOUBLE_EQ(p.reference_hz, 50e6);
  EXPECT_DOUBLE_EQ(p.target_hz(), 1.6e9);
  ASSERT_EQ(p.band_mid_hz.size(), 32u);
  EXPECT_DOUBLE_EQ(p.band_mid_hz[16], 1.6e9);
  EXPECT_DOUBLE_EQ(p.band_mid_hz[17], 1.59e9);
  EXPECT_DOUBLE_EQ(p.fine_gain_hz, -120e3);
  EXPECT_DOUBLE_EQ(p.tdc_step_s, 16e-12);
  EXPECT_DOUBLE_EQ(p.tdc_latency_s, 16e-9);
  EXPECT_DOUBLE_EQ(p.div8_delay_s, 400e-12);
  EXPECT_EQ(p.seed, 7u);
}

TEST(Parameters, CommentsAndBlankLines) {
  auto values = simple_values();
  std::string text = "\n# header\n" + parameter_text(values);
  text.replace(text.find("seed = 7"), 8, "seed = 9   # trailing comment");
  EXPECT_EQ(parse(text).seed, 9u);
}

TEST(Parameters, MissingKey) {
  auto values = simple_values();
  values.erase("tdc_step_ps");
  expect_error(parameter_text(values), "tdc_step_ps", "");
}

TEST(Parameters, GarbledValue) {
  auto values = simple_values();
  values["tdc_offset_ps"] = "4p";
  expect_error(parameter_text(values), "tdc_offset_ps", line_of("tdc_offset_ps"));
  values["tdc_offset_ps"] = "nan";
  expect_error(parameter_text(values), "tdc_offset_ps", line_of("tdc_offset_ps"));
}

TEST(Parameters, DuplicatedKey) {
  const std::string text = parameter_text(simple_values()) + "drift_mhz = -27\n";
  const std::string last = std::to_string(simple_values().size() + 2);
  expect_error(text, "drift_mhz", last);
}

TEST(Parameters, UnknownKey) {
  const std::string text = parameter_text(simple_values()) + "drift_mhz_typo = 1\n";
  expect_error(text, "drift_mhz_typo", std::to_string(simple_values().size() + 2));
}

TEST(Parameters, WrongCountInArray) {
  auto values = simple_values();
  values["band_mid_ghz"] = "1.6 1.59";
  expect_error(parameter_text(values), "band_mid_ghz", line_of("band_mid_ghz"));
  values = simple_values();
  values["tdc_step_ps"] = "15 16";
  expect_error(parameter_text(values), "tdc_step_ps", line_of("tdc_step_ps"));
}

TEST(Parameters, EmptyValueAndNoEquals) {
  auto values = simple_values();
  values["bank_delay_ns"] = "";
  expect_error(parameter_text(values), "bank_delay_ns", line_of("bank_delay_ns"));
  EXPECT_THROW(parse(parameter_text(simple_values()) + "seed 3\n"), ParameterError);
}

TEST(Parameters, FlippedFineGainSign) {
  auto values = simple_values();
  values["fine_gain_khz"] = "120";
  expect_error(parameter_text(values), "fine_gain_khz", line_of("fine_gain_khz"));
}

TEST(Parameters, OutOfRange) {
  auto values = simple_values();
  values["tdc_step_ps"] = "0";
  expect_error(parameter_text(values), "tdc_step_ps", line_of("tdc_step_ps"));
  values = simple_values();
  values["tdc_latency_ns"] = "21";
  expect_error(parameter_text(values), "tdc_latency_ns", line_of("tdc_latency_ns"));
  values = simple_values();
  values["seed"] = "1.5";
  expect_error(parameter_text(values), "seed", line_of("seed"));
  values = simple_values();
  std::string boundaries;
  for (int code = 1; code < kCodes; ++code) boundaries += (code > 1 ? " " : "") + std::to_string(code == 11 ? 200 : 16 * code);
  values["tdc_boundary_high_ps"] = boundaries;
  expect_error(parameter_text(values), "tdc_boundary_high_ps", line_of("tdc_boundary_high_ps"));
}

TEST(Parameters, MissingFile) {
  EXPECT_THROW(read_parameter_file("/nonexistent/parameters.txt"), ParameterError);
}

}  // namespace
}  // namespace wicta
