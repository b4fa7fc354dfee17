#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vtrim_core.h"
#include "verilated.h"

namespace {

// TIMING
// Times are femtoseconds. ref_clk is exactly 10 MHz and count_clk is the carrier over 64.
constexpr uint64_t kRefHalf = 50'000'000;
constexpr uint64_t kRefPeriod = 2 * kRefHalf;
constexpr uint64_t kNever = UINT64_MAX;
constexpr uint64_t kWindowCycles = 320'000;
constexpr uint64_t kSettleCycles = 32;
constexpr uint64_t kWatchdogCycles = 16;
constexpr uint64_t kMeasureCycles = kWindowCycles + 100;  // window, settle and handshakes, rounded up
constexpr uint64_t kTrimCycles = 22 * kMeasureCycles;
constexpr double kWindowSeconds = 0.032;
constexpr double kPrescale = 64.0;
constexpr uint32_t kTarget = 1'000'000;
constexpr long long kFailCounts = 2;

constexpr int kBands = 5;
constexpr int kCoarseCodes = 17;
constexpr int kFineCodes = 129;

// FREQUENCY TABLE

struct Codes {
  int band = -1;
  int coarse = -1;
  int fine = -1;

  bool operator==(const Codes& other) const {
    return band == other.band && coarse == other.coarse && fine == other.fine;
  }
  bool operator!=(const Codes& other) const { return !(*this == other); }
  bool valid() const {
    return band >= 0 && band < kBands && coarse >= 0 && coarse < kCoarseCodes && fine >= 0 && fine < kFineCodes;
  }
};

const Codes kResetCodes{2, 8, 64};

std::string show(const Codes& codes) {
  return "band=" + std::to_string(codes.band) + " coarse=" + std::to_string(codes.coarse) +
         " fine=" + std::to_string(codes.fine);
}

struct Table {
  std::string name;
  std::vector<double> hz = std::vector<double>(kBands * kCoarseCodes * kFineCodes, 0.0);

  double& at(int band, int coarse, int fine) { return hz[(band * kCoarseCodes + coarse) * kFineCodes + fine]; }
  double at(int band, int coarse, int fine) const { return hz[(band * kCoarseCodes + coarse) * kFineCodes + fine]; }
  double at(const Codes& codes) const { return at(codes.band, codes.coarse, codes.fine); }
};

bool load_table(const std::string& path, Table& table, std::string& error) {
  std::ifstream file(path);
  if (!file) {
    error = "cannot open " + path;
    return false;
  }
  std::vector<bool> seen(table.hz.size(), false);
  std::string line;
  int number = 0;
  size_t entries = 0;
  while (std::getline(file, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream fields(line);
    int band, coarse, fine;
    double hz;
    std::string extra;
    if (!(fields >> band >> coarse >> fine >> hz) || (fields >> extra) || band < 0 || band >= kBands ||
        coarse < 0 || coarse >= kCoarseCodes || fine < 0 || fine >= kFineCodes || !std::isfinite(hz) || hz <= 0) {
      error = path + ":" + std::to_string(number) + ": not a line of band, coarse, fine and hz";
      return false;
    }
    const size_t index = (band * kCoarseCodes + coarse) * kFineCodes + fine;
    if (seen[index]) {
      error = path + ":" + std::to_string(number) + ": code given twice";
      return false;
    }
    seen[index] = true;
    table.hz[index] = hz;
    ++entries;
  }
  if (entries != table.hz.size()) {
    error = path + ": " + std::to_string(entries) + " codes, expected " + std::to_string(table.hz.size());
    return false;
  }
  return true;
}

// CHECKER

// Number of ones of a thermometer code, or -1 when the ones are not a run from bit 0.
int thermometer_value(const uint32_t* words, int count) {
  int ones = 0;
  for (int i = 0; i < count; ++i) ones += __builtin_popcount(words[i]);
  for (int i = 0; i < count; ++i) {
    const int bits = std::clamp(ones - 32 * i, 0, 32);
    const uint32_t expected = bits == 32 ? 0xffffffffu : (1u << bits) - 1;
    if (words[i] != expected) return -1;
  }
  return ones;
}

double ideal_count(const Table& table, const Codes& codes, double error_ppm) {
  return table.at(codes) * (1 + error_ppm * 1e-6) / kPrescale * kWindowSeconds;
}

struct Residual {
  double error;  // counts, also ppm at the target
  double step;   // counts, the fine step towards the target
  double bound;  // counts
  bool within;
};

// One count of quantisation can leave the last bracket one code beside the crossing, and the kept
// code counted no more than the other. Below a 3-count step that keeps the true error under 2
// counts, above it under half the step plus one.
double residual_bound(double step) { return step < 3 ? 2.0 : step / 2 + 1; }

Residual residual_rule(const Table& table, const Codes& codes, double error_ppm, uint32_t target = kTarget) {
  const double count = ideal_count(table, codes, error_ppm);
  const double error = count - target;
  Codes neighbour = codes;
  neighbour.fine += error > 0 ? 1 : -1;
  if (neighbour.fine < 0 || neighbour.fine >= kFineCodes) neighbour.fine = codes.fine + (error > 0 ? -1 : 1);
  const double step = std::fabs(count - ideal_count(table, neighbour, error_ppm));
  const double bound = residual_bound(step);
  return {error, step, bound, std::fabs(error) < bound};
}

// The trim search of the architecture on ideal counts, rounded to whole counts.
struct Reference {
  Codes codes;
  bool fail = false;
};

Reference reference_trim(const Table& table, double error_ppm, uint32_t target = kTarget) {
  auto measure = [&](Codes codes) { return std::llround(ideal_count(table, codes, error_ppm)); };
  auto distance = [&](long long count) { return std::llabs(count - static_cast<long long>(target)); };

  Codes codes{0, 8, 64};
  long long best = -1;
  for (int band = 0; band < kBands; ++band) {
    const long long count = measure({band, 8, 64});
    if (best < 0 || distance(count) < distance(best)) {
      best = count;
      codes.band = band;
    }
  }

  auto search = [&](int Codes::*field, int end) {
    int lo = 0, hi = end;
    while (hi - lo > 1) {
      const int mid = (lo + hi) / 2;
      Codes probe = codes;
      probe.*field = mid;
      if (measure(probe) > target) lo = mid;
      else hi = mid;
    }
    Codes at_lo = codes, at_hi = codes;
    at_lo.*field = lo;
    at_hi.*field = hi;
    codes.*field = distance(measure(at_lo)) <= distance(measure(at_hi)) ? lo : hi;
  };
  search(&Codes::coarse, kCoarseCodes - 1);
  search(&Codes::fine, kFineCodes - 1);

  return {codes, distance(measure(codes)) > kFailCounts};
}

// Equal bands, 128 ppm coarse steps and equal fine steps about 2 GHz.
Table synthetic_table(double fine_step_ppm) {
  Table table;
  table.name = "synthetic";
  for (int band = 0; band < kBands; ++band)
    for (int coarse = 0; coarse < kCoarseCodes; ++coarse)
      for (int fine = 0; fine < kFineCodes; ++fine)
        table.at(band, coarse, fine) = 2e9 * (1 - 128e-6 * (coarse - 8) - fine_step_ppm * 1e-6 * (fine - 64));
  return table;
}

Codes clamp_set(int band_set, int coarse_set, int fine_set) {
  return {std::min(band_set, kBands - 1), std::min(coarse_set, kCoarseCodes - 1), std::min(fine_set, kFineCodes - 1)};
}

// BENCH

struct Outcome {
  std::string name;
  double error_ppm = 0;
  bool has_trim = false;
  Codes codes;
  double count_error = 0;
  double step = 0;
  bool busy = false, done = false, fail = false;
  std::vector<std::string> problems;

  void expect(bool condition, const std::string& problem) {
    if (!condition) problems.push_back(problem);
  }
};

class Bench {
 public:
  explicit Bench(const Table& table) : table_(table), model_(new Vtrim_core(context_.get())) {
    model_->ref_clk = 0;
    model_->count_clk = 0;
    model_->rst_n = 0;
    model_->start = 0;
    model_->code_load = 0;
    model_->target = kTarget;
    model_->band_set = 0;
    model_->coarse_set = 0;
    model_->fine_set = 0;
    ref_next_ = kRefHalf;
    evaluate();
    retune();
  }

  ~Bench() { model_->final(); }

  // CLOCKS

  uint64_t now() const { return now_; }

  void set_error(double ppm) {
    error_ppm_ = ppm;
    retune();
  }

  void stop_ref() {
    ref_next_ = kNever;
    model_->ref_clk = 0;
    evaluate();
  }

  void start_ref() {
    if (ref_next_ == kNever) ref_next_ = now_ + kRefHalf;
  }

  void stop_count() {
    count_running_ = false;
    count_next_ = kNever;
    model_->count_clk = 0;
    evaluate();
  }

  void start_count() {
    if (count_running_) return;
    count_running_ = true;
    count_last_ = now_;
    retune();
  }

  // Run until the time limit, or until done() holds after an evaluation.
  bool run_until(uint64_t limit, const std::function<bool()>& done = nullptr) {
    while (true) {
      const uint64_t next = std::min(ref_next_, count_next_);
      if (next > limit) {
        now_ = limit;
        return done ? done() : true;
      }
      now_ = next;
      if (ref_next_ == now_) {
        model_->ref_clk = !model_->ref_clk;
        ref_next_ += kRefHalf;
      }
      if (count_next_ == now_) {
        model_->count_clk = !model_->count_clk;
        count_last_ = now_;
        ++count_edge_;
        count_next_ = count_anchor_ + static_cast<uint64_t>(std::llround(count_edge_ * count_half_));
      }
      evaluate();
      if (done && done()) return true;
    }
  }

  void run_for(uint64_t fs) { run_until(now_ + fs); }
  void cycles(uint64_t count) { run_for(count * kRefPeriod); }

  // Move to a quarter period after the next ref_clk edge of the given level, away from both edges.
  void align(bool rising = true) {
    if (ref_next_ == kNever) return;
    uint64_t edge = ref_next_;
    if (static_cast<bool>(model_->ref_clk) == rising) edge += kRefHalf;
    run_until(edge + kRefHalf / 2);
  }

  // INPUTS

  Vtrim_core& pins() { return *model_; }

  void poke(const std::function<void(Vtrim_core&)>& change) {
    change(*model_);
    evaluate();
  }

  void set_inputs(int band_set, int coarse_set, int fine_set) {
    poke([&](Vtrim_core& pins) {
      pins.band_set = band_set;
      pins.coarse_set = coarse_set;
      pins.fine_set = fine_set;
    });
  }

  void reset() {
    poke([](Vtrim_core& pins) {
      pins.rst_n = 0;
      pins.start = 0;
      pins.code_load = 0;
      pins.target = kTarget;
    });
    cycles(8);
    align(false);
    poke([](Vtrim_core& pins) { pins.rst_n = 1; });
    cycles(8);
  }

  void pulse_start() {
    align(false);
    poke([](Vtrim_core& pins) { pins.start = 1; });
    cycles(4);
    poke([](Vtrim_core& pins) { pins.start = 0; });
  }

  // OUTPUTS

  Codes codes() const { return codes_; }
  bool busy() const { return model_->busy; }
  bool done() const { return model_->done; }
  bool fail() const { return model_->fail; }
  bool idle_status() const { return !busy() && !done() && !fail(); }

  uint64_t thermometer_errors() const { return thermometer_errors_; }
  const std::string& first_thermometer_error() const { return first_thermometer_error_; }

  // Every evaluation from now on must show these codes, until release_hold().
  void hold(const Codes& codes) {
    held_ = codes;
    holding_ = true;
    hold_breaks_ = 0;
    check_hold();
  }
  uint64_t release_hold() {
    holding_ = false;
    return hold_breaks_;
  }
  const std::string& first_hold_break() const { return first_hold_break_; }

  void watch_busy() { busy_seen_ = busy(); }
  bool busy_seen() const { return busy_seen_; }

  bool wait_trim() {
    return run_until(now_ + kTrimCycles * kRefPeriod, [this] { return done() && !busy(); });
  }

 private:
  void evaluate() {
    model_->eval();
    busy_seen_ = busy_seen_ || model_->busy;
    const uint32_t raw[6] = {model_->band, model_->coarse, model_->fine[0], model_->fine[1], model_->fine[2],
                             model_->fine[3]};
    if (std::equal(raw, raw + 6, raw_)) {
      if (holding_) check_hold();
      return;
    }
    std::copy(raw, raw + 6, raw_);
    const Codes decoded{thermometer_value(raw, 1), thermometer_value(raw + 1, 1), thermometer_value(raw + 2, 4)};
    if (decoded.band < 0 || decoded.band >= kBands || decoded.coarse < 0 || decoded.fine < 0) {
      if (thermometer_errors_++ == 0) {
        char text[160];
        std::snprintf(text, sizeof text, "band %x coarse %04x fine %08x%08x%08x%08x at %.3f us", raw[0], raw[1],
                      raw[5], raw[4], raw[3], raw[2], now_ * 1e-9);
        first_thermometer_error_ = text;
      }
    } else if (decoded != codes_) {
      codes_ = decoded;
      retune();
    }
    if (holding_) check_hold();
  }

  void check_hold() {
    const Codes decoded{thermometer_value(raw_, 1), thermometer_value(raw_ + 1, 1), thermometer_value(raw_ + 2, 4)};
    if (decoded == held_) return;
    if (hold_breaks_++ == 0) {
      first_hold_break_ = show(decoded) + " at " + std::to_string(now_ / 1'000'000) + " ns";
    }
  }

  // The carrier takes the new codes at once, and the edges restart from the last one so the mean
  // frequency over a window is exact.
  void retune() {
    if (!codes_.valid()) return;
    const double hz = table_.at(codes_) * (1 + error_ppm_ * 1e-6);
    count_half_ = 1e15 * kPrescale / hz / 2;
    if (!count_running_) return;
    count_anchor_ = count_last_;
    count_edge_ = 1;
    count_next_ = count_anchor_ + static_cast<uint64_t>(std::llround(count_half_));
    if (count_next_ <= now_) {
      count_anchor_ = now_;
      count_next_ = now_ + static_cast<uint64_t>(std::llround(count_half_));
    }
  }

  const Table& table_;
  std::unique_ptr<VerilatedContext> context_{new VerilatedContext};
  std::unique_ptr<Vtrim_core> model_;

  uint64_t now_ = 0;
  uint64_t ref_next_ = kNever;
  uint64_t count_next_ = kNever;
  bool count_running_ = true;
  uint64_t count_anchor_ = 0;
  uint64_t count_last_ = 0;
  uint64_t count_edge_ = 0;
  double count_half_ = 0;
  double error_ppm_ = 0;

  uint32_t raw_[6] = {~0u, ~0u, ~0u, ~0u, ~0u, ~0u};
  Codes codes_ = kResetCodes;
  uint64_t thermometer_errors_ = 0;
  std::string first_thermometer_error_;

  Codes held_;
  bool holding_ = false;
  uint64_t hold_breaks_ = 0;
  std::string first_hold_break_;
  bool busy_seen_ = false;
};

// REPORTING

std::string label;
int cases_run = 0;
int cases_failed = 0;

void report(const Outcome& outcome, const char* kind = "case") {
  const bool pass = outcome.problems.empty();
  std::printf("%s %s/%s", kind, label.c_str(), outcome.name.c_str());
  if (outcome.has_trim) {
    std::printf(" error_ppm=%+.1f %s count_error_ppm=%+.2f step=%.2f", outcome.error_ppm,
                show(outcome.codes).c_str(), outcome.count_error, outcome.step);
  }
  std::printf(" busy=%d done=%d fail=%d result=%s", outcome.busy, outcome.done, outcome.fail, pass ? "pass" : "fail");
  if (!pass) {
    std::string reasons;
    for (const auto& problem : outcome.problems) reasons += (reasons.empty() ? "" : "; ") + problem;
    std::printf(" reason=\"%s\"", reasons.c_str());
  }
  std::printf("\n");
  std::fflush(stdout);
  if (std::string(kind) == "case") {
    ++cases_run;
    cases_failed += !pass;
  }
}

void take_status(Bench& bench, Outcome& outcome) {
  outcome.busy = bench.busy();
  outcome.done = bench.done();
  outcome.fail = bench.fail();
}

void expect_held(Bench& bench, Outcome& outcome) {
  if (bench.release_hold()) outcome.problems.push_back("outputs left the loaded codes: " + bench.first_hold_break());
}

std::string signed_name(const char* stem, double ppm) {
  char text[64];
  std::snprintf(text, sizeof text, "%s%+g", stem, ppm);
  return text;
}

// TRIM CASES

// A full trim at one resonator error, from reset.
Outcome trim(Bench& bench, const Table& table, const std::string& name, double error_ppm) {
  Outcome outcome;
  outcome.name = name;
  outcome.error_ppm = error_ppm;
  outcome.has_trim = true;

  bench.set_error(error_ppm);
  bench.reset();
  bench.pulse_start();
  outcome.expect(bench.busy(), "busy not asserted after start");
  const uint64_t thermometer_before = bench.thermometer_errors();
  outcome.expect(bench.wait_trim(), "no done within 22 measurements");
  outcome.expect(bench.thermometer_errors() == thermometer_before, "outputs not thermometer codes during the trim");

  take_status(bench, outcome);
  outcome.codes = bench.codes();
  if (outcome.codes.valid()) {
    const Residual residual = residual_rule(table, outcome.codes, error_ppm);
    outcome.count_error = residual.error;
    outcome.step = residual.step;
  }
  return outcome;
}

void expect_trimmed(const Table& table, Outcome& outcome) {
  outcome.expect(outcome.done && !outcome.busy, "trim did not end");
  outcome.expect(!outcome.fail, "fail asserted");
  if (!outcome.codes.valid()) return;
  const Residual residual = residual_rule(table, outcome.codes, outcome.error_ppm);
  char text[96];
  std::snprintf(text, sizeof text, "residual %.2f counts, not under %.2f at a %.2f count step", residual.error,
                residual.bound, residual.step);
  outcome.expect(residual.within, text);
}

void sweep_cases(Bench& bench, const Table& table, const std::vector<double>& errors) {
  for (double error : errors) {
    Outcome outcome = trim(bench, table, signed_name("error", error), error);
    expect_trimmed(table, outcome);
    report(outcome);
  }
}

// Error beyond the table's reach: the first of 4000, 5000, ... ppm of each sign that is out of reach.
double out_of_reach(const Table& table, int sign) {
  const auto [lowest, highest] = std::minmax_element(table.hz.begin(), table.hz.end());
  const double reach = sign > 0 ? 2e9 / *lowest - 1 : 2e9 / *highest - 1;
  double error = sign * 4000.0;
  while (sign * error * 1e-6 <= sign * reach) error += sign * 1000.0;
  return error;
}

void unreachable_cases(Bench& bench, const Table& table) {
  for (int sign : {+1, -1}) {
    const double error = out_of_reach(table, sign);
    Outcome outcome = trim(bench, table, signed_name("unreachable", error), error);
    outcome.expect(outcome.done && !outcome.busy, "trim did not end");
    outcome.expect(outcome.fail, "fail not asserted");
    report(outcome);
  }
}

// A bisection mid code whose count is the target plus or minus one.
void boundary_cases(Bench& bench, const Table& table) {
  const Codes mids[] = {{2, 8, 64}, {2, 6, 64}, {2, 8, 80}};
  for (const Codes& mid : mids) {
    for (int offset : {+1, -1}) {
      const double error = ((kTarget + offset) / ideal_count(table, mid, 0) - 1) * 1e6;
      const Reference reference = reference_trim(table, error);
      char name[64];
      std::snprintf(name, sizeof name, "boundary_c%d_f%d_%+d", mid.coarse, mid.fine, offset);
      Outcome outcome = trim(bench, table, name, error);
      expect_trimmed(table, outcome);
      outcome.expect(outcome.codes.band == reference.codes.band && outcome.codes.coarse == reference.codes.coarse,
                     "band or coarse differs from the search on ideal counts (" + show(reference.codes) + ")");
      if (outcome.codes.valid()) {
        double nearest = 1e9;
        for (int fine = 0; fine < kFineCodes; ++fine) {
          const Codes probe{outcome.codes.band, outcome.codes.coarse, fine};
          nearest = std::min(nearest, std::fabs(ideal_count(table, probe, error) - kTarget));
        }
        outcome.expect(std::fabs(outcome.count_error) <= nearest + 1, "fine code not the nearest");
      }
      report(outcome);
    }
  }
}

// Cases for the synthetic table with equal bands, 128 ppm coarse steps and 2 ppm fine steps.
void end_code_cases(Bench& bench, const Table& table) {
  struct EndCase {
    const char* name;
    double error;
    Codes expected;  // -1 where any code is accepted
    bool fail;
  };
  const EndCase cases[] = {
      {"band_tie_keeps_band0", 0, {0, -1, -1}, false},
      {"coarse_end16", +1000, {-1, 16, -1}, false},
      {"coarse_end0", -1000, {-1, 0, -1}, false},
      {"fine_end128_within_step", +1153.3, {-1, 16, 128}, false},
      {"fine_end0_within_step", -1150.7, {-1, 0, 0}, false},
      {"fine_end128_fail", +1200, {-1, 16, 128}, true},
      {"fine_end0_fail", -1200, {-1, 0, 0}, true},
  };
  for (const EndCase& end : cases) {
    Outcome outcome = trim(bench, table, end.name, end.error);
    if (end.fail) {
      outcome.expect(outcome.done && !outcome.busy, "trim did not end");
      outcome.expect(outcome.fail, "fail not asserted");
    } else {
      expect_trimmed(table, outcome);
    }
    const Codes& got = outcome.codes;
    const Codes& want = end.expected;
    outcome.expect((want.band < 0 || got.band == want.band) && (want.coarse < 0 || got.coarse == want.coarse) &&
                       (want.fine < 0 || got.fine == want.fine),
                   "codes differ from the expected end codes");
    report(outcome);
  }
}

// Tables whose counted step misleads: a 2.5 ppm fine step, where code 128 sits 3.1 to 3.9 ppm
// high and code 127 about 2.5 more, so its count can read 3 against 7, and a 6.4 ppm step, whose
// crossing midway between two codes leaves both 3.2 counts off. Each must end with fail.
void measured_step_cases() {
  struct StepCase {
    const char* name;
    double fine_step_ppm;
    Codes codes;   // the code whose true error is set
    double error;  // counts at that code
  };
  const StepCase cases[] = {
      {"fine_end128_step2.5_at+3.1", 2.5, {0, 16, 128}, 3.1},
      {"fine_end128_step2.5_at+3.4", 2.5, {0, 16, 128}, 3.4},
      {"fine_end128_step2.5_at+3.6", 2.5, {0, 16, 128}, 3.6},
      {"fine_end128_step2.5_at+3.9", 2.5, {0, 16, 128}, 3.9},
      {"fine_end0_step2.5_at-3.6", 2.5, {0, 0, 0}, -3.6},
      {"fine_step6.4_mid_code_at+3.2", 6.4, {0, 8, 70}, 3.2},
  };
  for (const StepCase& step_case : cases) {
    const Table table = synthetic_table(step_case.fine_step_ppm);
    Bench bench(table);
    const double error = ((kTarget + step_case.error) / ideal_count(table, step_case.codes, 0) - 1) * 1e6;
    Outcome outcome = trim(bench, table, step_case.name, error);
    outcome.expect(outcome.done && !outcome.busy, "trim did not end");
    outcome.expect(outcome.fail, "fail not asserted");
    outcome.expect(std::fabs(outcome.count_error) > 2, "ended within 2 counts, which the case does not reach");
    report(outcome);
  }
}

// CONTROL CASES

// Start a trim and run into the middle of measurement `index` (0 to 19).
void run_into_measurement(Bench& bench, double error_ppm, int index) {
  bench.set_error(error_ppm);
  bench.reset();
  bench.pulse_start();
  bench.cycles(index * kMeasureCycles + kMeasureCycles / 2);
  bench.align();
}

void reset_cases(Bench& bench, const Table& table) {
  struct Phase {
    const char* name;
    int measurement;
  };
  for (const Phase& phase : {Phase{"reset_in_band_search", 2}, Phase{"reset_in_coarse_search", 7},
                             Phase{"reset_in_fine_search", 15}}) {
    Outcome outcome;
    outcome.name = phase.name;
    run_into_measurement(bench, +300, phase.measurement);
    outcome.expect(bench.busy(), "trim not running at the reset");
    bench.run_for(kRefHalf / 3);
    bench.poke([](Vtrim_core& pins) { pins.rst_n = 0; });
    outcome.expect(bench.codes() == kResetCodes && bench.idle_status(), "not in the reset state at once");
    bench.cycles(4);
    outcome.expect(bench.codes() == kResetCodes && bench.idle_status(), "left the reset state while rst_n low");

    Outcome again = trim(bench, table, phase.name, -500);
    expect_trimmed(table, again);
    for (const auto& problem : again.problems) outcome.problems.push_back("new trim: " + problem);
    take_status(bench, outcome);
    report(outcome);
  }
}

void start_during_load_case(Bench& bench) {
  Outcome outcome;
  outcome.name = "start_during_code_load";
  const Codes loaded = clamp_set(1, 3, 100);
  bench.set_error(0);
  bench.reset();
  bench.set_inputs(1, 3, 100);
  bench.align();
  bench.poke([](Vtrim_core& pins) { pins.code_load = 1; });
  bench.hold(loaded);
  bench.watch_busy();
  bench.cycles(10);
  bench.pulse_start();
  bench.cycles(20);

  // start rises again and stays high through the fall of code_load
  bench.align();
  bench.poke([](Vtrim_core& pins) { pins.start = 1; });
  bench.cycles(10);
  bench.align();
  bench.poke([](Vtrim_core& pins) { pins.code_load = 0; });
  bench.cycles(200);
  bench.poke([](Vtrim_core& pins) { pins.start = 0; });
  bench.cycles(20);

  outcome.expect(!bench.busy_seen(), "busy asserted");
  expect_held(bench, outcome);
  take_status(bench, outcome);
  report(outcome);
}

void load_during_trim_case(Bench& bench) {
  Outcome outcome;
  outcome.name = "code_load_during_trim";
  const Codes loaded = clamp_set(1, 3, 100);
  run_into_measurement(bench, +300, 7);
  outcome.expect(bench.busy(), "trim not running at the load");
  bench.set_inputs(1, 3, 100);
  bench.poke([](Vtrim_core& pins) { pins.code_load = 1; });
  bench.hold(loaded);
  bench.cycles(10);
  outcome.expect(!bench.busy() && bench.done() && bench.fail(), "trim not ended with fail 10 cycles after the load");
  bench.align(false);
  bench.poke([](Vtrim_core& pins) { pins.code_load = 0; });
  bench.cycles(kMeasureCycles);
  outcome.expect(!bench.busy() && bench.done() && bench.fail(), "status changed after the load");
  expect_held(bench, outcome);
  take_status(bench, outcome);
  report(outcome);
}

void stopped_ref_case(Bench& bench) {
  Outcome outcome;
  outcome.name = "load_with_ref_clk_stopped";
  bench.set_error(0);
  bench.stop_ref();
  bench.poke([](Vtrim_core& pins) {
    pins.rst_n = 0;
    pins.start = 0;
    pins.code_load = 0;
  });
  bench.run_for(kRefPeriod);
  outcome.expect(bench.codes() == kResetCodes && bench.idle_status(), "not in the reset state");
  bench.poke([](Vtrim_core& pins) { pins.rst_n = 1; });
  bench.run_for(kRefPeriod);

  int mismatches = 0;
  std::string first;
  auto check = [&](int value, const char* how) {
    const Codes expected = clamp_set(value & 7, value & 31, value);
    if (bench.codes() == expected && bench.idle_status()) return;
    if (mismatches++ == 0) {
      first = std::string(how) + " set " + std::to_string(value) + ": " + show(bench.codes()) + ", expected " +
              show(expected) + ", busy/done/fail " + std::to_string(bench.busy()) + std::to_string(bench.done()) +
              std::to_string(bench.fail());
    }
  };

  // Set inputs changing under a high code_load, then each value loaded by its own rising code_load
  bench.poke([](Vtrim_core& pins) { pins.code_load = 1; });
  for (int value = 0; value < 256; ++value) {
    bench.set_inputs(value & 7, value & 31, value);
    bench.run_for(20'000'000);
    check(value, "held");
  }
  for (int value = 0; value < 256; ++value) {
    bench.poke([](Vtrim_core& pins) { pins.code_load = 0; });
    bench.run_for(10'000'000);
    bench.set_inputs(value & 7, value & 31, value);
    bench.run_for(10'000'000);
    bench.poke([](Vtrim_core& pins) { pins.code_load = 1; });
    bench.run_for(20'000'000);
    check(value, "rising");
  }
  outcome.expect(mismatches == 0, std::to_string(mismatches) + " mismatches, first " + first);
  take_status(bench, outcome);
  bench.poke([](Vtrim_core& pins) { pins.code_load = 0; });
  bench.start_ref();
  report(outcome);
}

void load_fall_case(Bench& bench) {
  Outcome outcome;
  outcome.name = "code_load_fall";
  struct Load {
    int band, coarse, fine;
    uint64_t hold_cycles;
    bool fall_high;  // fall while ref_clk is high
  };
  const Load loads[] = {{0, 0, 0, 1, false},    {4, 16, 128, 2, true}, {1, 5, 33, 3, false},
                        {3, 11, 90, 5, true},   {2, 8, 65, 20, false}, {7, 31, 255, 4, false}};
  bench.set_error(0);
  bench.reset();
  for (const Load& load : loads) {
    const Codes loaded = clamp_set(load.band, load.coarse, load.fine);
    bench.set_inputs(load.band, load.coarse, load.fine);
    bench.align();
    bench.poke([](Vtrim_core& pins) { pins.code_load = 1; });
    bench.hold(loaded);
    bench.cycles(load.hold_cycles);
    bench.align(!load.fall_high);
    bench.poke([](Vtrim_core& pins) { pins.code_load = 0; });
    bench.cycles(50);

    // Registers, not the set inputs, must drive the outputs now
    bench.set_inputs(load.band ^ 1, load.coarse ^ 1, load.fine ^ 1);
    bench.cycles(50);
    if (bench.release_hold()) {
      outcome.problems.push_back("load " + show(loaded) + " held " + std::to_string(load.hold_cycles) +
                                 " cycles: outputs changed, first " + bench.first_hold_break());
    }
    if (load.band > 4 || load.coarse > 16 || load.fine > 128) {
      outcome.expect(bench.fail(), "fail not set by a set value above its end code");
    }
  }
  take_status(bench, outcome);
  report(outcome);
}

// With the count clock stopped since `since`, the watchdog must end the trim with fail within one
// settle, one window and the watchdog, plus a margin for the synchronisers.
void expect_watchdog_fail(Bench& bench, Outcome& outcome, uint64_t since) {
  const uint64_t deadline = kSettleCycles + kWindowCycles + kWatchdogCycles + 40;
  bench.run_until(since + deadline * kRefPeriod, [&] { return !bench.busy(); });
  outcome.expect(!bench.busy() && bench.done() && bench.fail(), "no fail within the watchdog");
  take_status(bench, outcome);
  bench.start_count();
  report(outcome);
}

void count_stopped_cases(Bench& bench) {

  {
    Outcome outcome;
    outcome.name = "count_clk_stopped_from_start";
    bench.set_error(0);
    bench.stop_count();
    bench.reset();
    bench.pulse_start();
    const uint64_t started = bench.now();
    outcome.expect(bench.busy(), "busy not asserted after start");
    bench.cycles(kWindowCycles - 4);
    outcome.expect(bench.busy(), "trim ended before a window had passed");
    expect_watchdog_fail(bench, outcome, started);
  }

  {
    Outcome outcome;
    outcome.name = "count_clk_stopped_mid_measurement";
    run_into_measurement(bench, +300, 7);
    outcome.expect(bench.busy(), "trim not running at the stop");
    bench.stop_count();
    expect_watchdog_fail(bench, outcome, bench.now());
  }

  {
    // The count domain keeps its done flag from the last window, so a stale flag would pass
    Outcome outcome;
    outcome.name = "count_clk_stopped_at_code_change";
    bench.set_error(+300);
    bench.reset();
    bench.pulse_start();
    const bool reached = bench.run_until(bench.now() + 2 * kMeasureCycles * kRefPeriod,
                                         [&] { return bench.codes().band == 1; });
    outcome.expect(reached, "band 1 never measured");
    bench.stop_count();
    expect_watchdog_fail(bench, outcome, bench.now());
  }
}

void short_load_pulse_case(Bench& bench) {
  Outcome outcome;
  outcome.name = "short_code_load_pulse";
  const Codes loaded = clamp_set(3, 12, 20);
  run_into_measurement(bench, +300, 7);
  outcome.expect(bench.busy(), "trim not running at the pulse");
  bench.set_inputs(3, 12, 20);

  // 40 ns between two ref_clk rising edges
  bench.align();
  bench.run_for(5'000'000);
  bench.poke([](Vtrim_core& pins) { pins.code_load = 1; });
  bench.hold(loaded);
  bench.run_for(40'000'000);
  bench.poke([](Vtrim_core& pins) { pins.code_load = 0; });
  bench.cycles(10);
  outcome.expect(!bench.busy() && bench.done() && bench.fail(), "trim not ended with fail 10 cycles after the pulse");
  bench.cycles(kMeasureCycles);
  expect_held(bench, outcome);
  take_status(bench, outcome);
  report(outcome);
}

void control_cases(Bench& bench, const Table& table) {
  reset_cases(bench, table);
  start_during_load_case(bench);
  load_during_trim_case(bench);
  stopped_ref_case(bench);
  load_fall_case(bench);
  count_stopped_cases(bench);
  short_load_pulse_case(bench);
}

// Deliberately wrong expectation: a trim out of reach checked as if it were trimmable must fail.
void wrong_expectation_check(Bench& bench, const Table& table) {
  const double error = out_of_reach(table, +1);
  Outcome outcome = trim(bench, table, signed_name("expect_trimmed_out_of_reach", error), error);
  expect_trimmed(table, outcome);
  report(outcome, "selfcheck");
}

// CHECKER SELF-TEST

int selftest() {
  int failures = 0;
  auto check = [&](bool condition, const char* what) {
    std::printf("selftest %s result=%s\n", what, condition ? "pass" : "fail");
    failures += !condition;
  };

  const uint32_t three[1] = {0x7};
  const uint32_t gap[1] = {0x5};
  const uint32_t zero[4] = {0, 0, 0, 0};
  const uint32_t full[4] = {~0u, ~0u, ~0u, ~0u};
  const uint32_t across[4] = {~0u, 0x1, 0, 0};
  const uint32_t hole[4] = {~0u, 0x0, 0x1, 0};
  const uint32_t high[1] = {0x8};
  check(thermometer_value(three, 1) == 3, "thermometer_three");
  check(thermometer_value(gap, 1) == -1, "thermometer_gap_rejected");
  check(thermometer_value(high, 1) == -1, "thermometer_not_from_bit0_rejected");
  check(thermometer_value(zero, 4) == 0, "thermometer_zero");
  check(thermometer_value(full, 4) == 128, "thermometer_full");
  check(thermometer_value(across, 4) == 33, "thermometer_across_words");
  check(thermometer_value(hole, 4) == -1, "thermometer_hole_across_words_rejected");

  const Table table = synthetic_table(2.0);
  check(residual_rule(table, {2, 8, 64}, 0).within, "residual_on_target");
  check(residual_rule(table, {2, 8, 64}, 1.9).within, "residual_1.9_counts_over_within");
  check(residual_rule(table, {2, 8, 64}, -1.9).within, "residual_1.9_counts_under_within");
  check(!residual_rule(table, {2, 8, 64}, 2.1).within, "residual_2.1_counts_over_rejected");
  check(!residual_rule(table, {2, 8, 64}, -2.1).within, "residual_2.1_counts_under_rejected");
  check(!residual_rule(table, {2, 8, 66}, 0).within, "residual_two_fine_codes_off_rejected");
  check(!residual_rule(table, {2, 16, 128}, 4000).within, "residual_out_of_reach_rejected");
  check(residual_bound(2.99) == 2.0 && residual_bound(4.0) == 3.0, "residual_bound_below_and_above_3_counts");
  const Residual wide = residual_rule(synthetic_table(5.0), {2, 8, 64}, 2.9);
  check(wide.within && std::fabs(wide.step - 5.0) < 0.01, "residual_2.9_counts_within_at_a_5_count_step");

  const Reference middle = reference_trim(table, 0);
  check(middle.codes == Codes{0, 8, 64} && !middle.fail, "reference_tie_keeps_band0");
  const Reference high_end = reference_trim(table, 1000);
  check(high_end.codes.coarse == 16 && !high_end.fail, "reference_coarse_end_without_fail");
  const Reference beyond = reference_trim(table, 4000);
  check(beyond.codes.coarse == 16 && beyond.codes.fine == 128 && beyond.fail, "reference_out_of_reach_fails");

  std::printf("selftest_failures = %d\n", failures);
  return failures ? 1 : 0;
}

// COMMAND LINE

std::vector<double> parse_errors(const std::string& text) {
  std::vector<double> errors;
  double first, last, step;
  char colon1, colon2;
  std::istringstream range(text);
  if (range >> first >> colon1 >> last >> colon2 >> step && colon1 == ':' && colon2 == ':' && step > 0 &&
      range.peek() == EOF) {
    for (double error = first; error <= last + step / 2; error += step) errors.push_back(std::round(error * 1e6) / 1e6);
    return errors;
  }
  std::istringstream list(text);
  std::string item;
  while (std::getline(list, item, ',')) {
    char* end = nullptr;
    const double error = std::strtod(item.c_str(), &end);
    if (item.empty() || *end != '\0') return {};
    errors.push_back(error);
  }
  return errors;
}

int usage() {
  std::fprintf(stderr,
               "usage: trim_bench --table PATH [--check-table] [--label NAME] [--errors FIRST:LAST:STEP|E1,E2,...]\n"
               "                  [--cases sweep,unreachable,boundary,ends,steps,control,selfcheck]\n"
               "       trim_bench --selftest\n");
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::string table_path, cases = "sweep", errors_text = "-1000:1000:100";
  bool check_only = false;
  for (int i = 1; i < argc; ++i) {
    const std::string option = argv[i];
    if (option == "--selftest") return selftest();
    if (option == "--check-table") {
      check_only = true;
      continue;
    }
    if (i + 1 >= argc) return usage();
    const std::string value = argv[++i];
    if (option == "--table") table_path = value;
    else if (option == "--label") label = value;
    else if (option == "--errors") errors_text = value;
    else if (option == "--cases") cases = value;
    else return usage();
  }
  if (table_path.empty()) return usage();

  Table table;
  std::string error;
  if (!load_table(table_path, table, error)) {
    std::fprintf(stderr, "trim_bench: %s\n", error.c_str());
    return 2;
  }
  if (check_only) {
    std::printf("table %s: %zu codes\n", table_path.c_str(), table.hz.size());
    return 0;
  }
  if (label.empty()) label = table_path;
  const std::vector<double> errors = parse_errors(errors_text);
  if (errors.empty()) {
    std::fprintf(stderr, "trim_bench: cannot read the errors '%s'\n", errors_text.c_str());
    return 2;
  }

  Bench bench(table);
  std::istringstream groups(cases);
  std::string group;
  while (std::getline(groups, group, ',')) {
    if (group == "sweep") sweep_cases(bench, table, errors);
    else if (group == "unreachable") unreachable_cases(bench, table);
    else if (group == "boundary") boundary_cases(bench, table);
    else if (group == "ends") end_code_cases(bench, table);
    else if (group == "steps") measured_step_cases();
    else if (group == "control") control_cases(bench, table);
    else if (group == "selfcheck") wrong_expectation_check(bench, table);
    else {
      std::fprintf(stderr, "trim_bench: unknown case group '%s'\n", group.c_str());
      return 2;
    }
  }

  Outcome thermometer;
  thermometer.name = "thermometer_outputs";
  thermometer.expect(bench.thermometer_errors() == 0, std::to_string(bench.thermometer_errors()) +
                                                          " evaluations with a broken code, first " +
                                                          bench.first_thermometer_error());
  take_status(bench, thermometer);
  report(thermometer);

  std::printf("summary %s cases=%d failures=%d\n", label.c_str(), cases_run, cases_failed);
  return 0;
}
