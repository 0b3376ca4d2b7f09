// Self-checking bench of sear_ctrl around the DCO law, with the reference, divider, RSS chain and detector
// modelled event by event.
#include <algorithm>
#include <cstdarg>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <memory>
#include <random>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "Vsear_ctrl.h"
#include "verilated.h"

namespace {

// DCO law envelope
// Every fit is normalised so that band 8, mid 4, fine 16 runs at 4.0 GHz with s = 1 and scale = 1. The band
// ratio is the period of the band 15 centre over the band 0 centre, the overlap is the share of a band's span
// (7 mid steps and 64 fine LSB) that the next band repeats, and midToFine is the mid step in fine LSB. Since
// every bank is built from one capacitor, the overlap (13 of 36 fins a node) and the mid step (32 units) hold
// over corners, and the fine LSB follows from the three. The fits contain the dco bench's figures at tt,
// slow and fast in the clean-clone CI run of 48a3129 (doc/logic.md, Envelope): a coarse range of 1.60 to 1.77
// at one setting, 36.8 to 36.9% overlap, a mid step of 32.5 to 32.8 LSB at N = 16 and a fine LSB of 0.65 to
// 0.80 MHz at 4 GHz. The fits' mid steps run from 32.1 to 32.8, so the slow corner's 32.8 lies at the
// envelope's edge, on the low_overlap fit.
struct Fit {
    const char* name;
    double bandRatio;
    double overlap;
    double midToFine;
};

const Fit fits[] = {
    {"typical", 1.60, 0.36, 32.4},     {"small_lsb", 1.48, 0.36, 32.4},    {"large_lsb", 1.85, 0.36, 32.4},
    {"low_overlap", 1.60, 0.33, 32.8}, {"high_overlap", 1.60, 0.41, 32.1},
};

// PVT bank, step from setting k to k + 1, weakest first (dco bench at tt: 1.201 1.168 1.145 1.126 1.113
// 1.101 1.093); s is normalised to a geometric centre of 1
const double pvtSteps[7] = {1.19, 1.165, 1.145, 1.13, 1.115, 1.10, 1.09};

// Corner scale of every period against typical, 0.72 to 1.40 with 5% margin; the dco bench reads 0.73 at
// slow and 1.26 to 1.32 at fast
const double scaleLow = 0.72 / 1.05;
const double scaleHigh = 1.40 * 1.05;

// White period jitter where noise is on: the DCO period jitter at N = 16 that the model bench measures on the
// transistor ring, 125.5 fs at slow (the worst corner) and 99.4 fs at tt
const double noiseJitter = 126e-15;
const double typicalJitter = 99e-15;

// Circuit timing
// The RSS chain's phase samples the reference half a period before the divider's phase, which puts the
// sampling instant mid-period when fb is aligned with the reference.
const double referencePeriod = 4e-9;
const double nominalPeriod = 250e-12;
const double samplingLead = 0.5;

// Register map
const int regCtrl = 0;
const int regNdiv = 1;
const int regCode = 3;
const int regMidstep = 5;
const int regStatus = 6;
const int regBandstep = 7;

const uint32_t ctrlEnable = 1u << 0;
const uint32_t ctrlRss = 1u << 1;
const uint32_t ctrlManual = 1u << 2;

struct CodeFields {
    int frac, fine, mid, coarse, pvt;
};

uint32_t packCode(const CodeFields& code) {
    return uint32_t(code.frac & 7) | uint32_t(code.fine & 127) << 3 | uint32_t(code.mid & 7) << 10 |
           uint32_t(code.coarse & 15) << 13 | uint32_t(code.pvt & 7) << 17;
}

CodeFields unpackCode(uint32_t word) {
    return {int(word & 7), int(word >> 3 & 127), int(word >> 10 & 7), int(word >> 13 & 15), int(word >> 17 & 7)};
}

int statusState(uint32_t word) {
    return word >> 2 & 15;
}

// Sequencer states of STATUS
const int stateBand = 3;
const int stateMid = 4;
const int stateReach = 5;
const int stateRestart = 6;
const int stateTrack = 8;

// DCO law
struct Law {
    double t0 = 0, tc = 0, tm = 0, tf = 0, td = 0;
    double s[8] = {};
    double scale = 1;

    double period(int pvt, int coarse, int mid, int units, int dither) const {
        return scale * s[pvt] * (t0 + tc * coarse + tm * mid + tf * units + td * dither);
    }
    double bandCentre(int pvt, int coarse) const { return period(pvt, coarse, 4, 16, 0); }
    double overlap() const { return 1 - tc / (7 * tm + 64 * tf); }
};

Law makeLaw(const Fit& fit, double scale) {
    Law law;
    double centre0 = nominalPeriod / (1 + 8 * (fit.bandRatio - 1) / 15);
    law.tc = (fit.bandRatio - 1) * centre0 / 15;
    law.tf = law.tc / (1 - fit.overlap) / (7 * fit.midToFine + 64);
    law.tm = fit.midToFine * law.tf;
    law.td = law.tf;
    law.t0 = centre0 - 4 * law.tm - 16 * law.tf;
    double s[8];
    s[7] = 1;
    for (int k = 6; k >= 0; k--) s[k] = s[k + 1] * pvtSteps[k];
    double centre = std::sqrt(s[0] * s[7]);
    for (int k = 0; k < 8; k++) law.s[k] = s[k] / centre;
    law.scale = scale;
    return law;
}

// Fine units on for a row and column word: unit (r, c) is on when row[r] | (row[r-1] & col[c]), row[-1] = 1
int fineUnits(int row, int col) {
    int units = 0;
    for (int r = 0; r < 8; r++) {
        bool rowOn = row >> r & 1;
        bool previous = r == 0 ? true : (row >> (r - 1) & 1);
        for (int c = 0; c < 8; c++) {
            bool column = c < 7 && (col >> c & 1);
            if (rowOn || (previous && column)) units++;
        }
    }
    return units;
}

struct Code {
    int pvt = 0, coarse = 0, mid = 0, row = 0, col = 0, dither = 0;
    int units() const { return fineUnits(row, col); }
};

// High time of fb in DCO periods, from the divider's counter states
int fbHighPeriods(int n) {
    switch (n) {
        case 14:
            return 9;
        case 15:
            return 10;
        case 16:
            return 8;
        case 17:
            return 9;
        case 18:
            return 9;
        default:
            return n / 2;
    }
}

const double never = std::numeric_limits<double>::infinity();

// Loop around sear_ctrl
class Loop {
public:
    Law law;
    // law the DCO moves toward, as a share of the way from law (temperature drift)
    Law drift;
    double mix = 0;
    double jitter;
    double time = 0;

    // detector override, -1 to use the detector
    std::function<int(long)> forcedDecision;

    // observation
    long referenceCycles = 0;
    double lastReferenceRise = -1;
    double firstLock = -1;
    double lastLockRise = -1;
    double lastLockFall = -1;
    int lockFalls = 0;
    double calFailTime = -1;
    double phaseError = 0;
    double lastLoad = -1;
    int lastSelection = -1;
    long loads = 0;
    long badSelections = 0;
    int selectionPairs[8][8] = {};
    double shortestInterval = never;
    double longestInterval = 0;
    Code codeRegister;

    Loop(const Law& lawValue, uint64_t seed, double jitterRms) : law(lawValue), jitter(jitterRms), random(seed) {
        context = std::make_unique<VerilatedContext>();
        context->randReset(2);
        context->randSeed(int(seed % 1000003) + 1);
        top = std::make_unique<Vsear_ctrl>(context.get(), "sear_ctrl");
        std::uniform_real_distribution<double> uniform(0, 1);
        referenceEdge = 0.37e-9 + uniform(random) * 1e-9;
        startDelay = 0.2e-9 + uniform(random) * 1e-9;
        top->clk_ref = 0;
        top->clk_cnt = 0;
        top->upd_clk = 0;
        top->rst_n = 0;
        top->early_q = 0;
        top->reg_addr = regStatus;
        top->reg_wdata = 0;
        top->reg_we = 0;
        evaluate();
    }

    ~Loop() { top->final(); }

    // reference stop
    void stopReference(double from, double length) {
        stopFrom = from;
        stopTo = from + length;
    }

    // reset held over two reference cycles, released on a falling edge
    void reset() {
        top->rst_n = 0;
        evaluate();
        advance(2 * referencePeriod);
        untilFalling();
        top->rst_n = 1;
        evaluate();
        resetRelease = time;

        // observation starts at the release; flops come up random before the first reset
        firstLock = lastLockRise = lastLockFall = calFailTime = -1;
        lockFalls = 0;
        lockSpans.clear();
        if (lockState) lockSpans.push_back({time, -1});
        if (top->cal_fail) calFailTime = time;
    }

    double resetRelease = 0;

    void advance(double interval) { runUntil(time + interval); }

    void runUntil(double end) {
        while (true) {
            double ring = running ? dcoEdge : ringStart;
            double next = std::min(referenceEdge, ring);
            if (next > end) break;
            time = next;
            if (next == referenceEdge)
                referenceEvent();
            else if (running)
                dcoEvent();
            else
                startRing();
        }
        time = end;
    }

    void cycles(long count) {
        for (long k = 0; k < count; k++) untilRising();
    }

    void untilFalling() {
        if (nextRise) runUntil(referenceEdge);
        runUntil(referenceEdge);
    }

    void untilRising() {
        if (!nextRise) runUntil(referenceEdge);
        runUntil(referenceEdge);
    }

    // synchronous register write, set up on a falling edge and taken on the next rising edge
    void write(int address, uint32_t data) {
        untilFalling();
        top->reg_addr = address;
        top->reg_wdata = data;
        top->reg_we = 1;
        evaluate();
        untilRising();
        top->reg_we = 0;
        top->reg_addr = regStatus;
        evaluate();
    }

    uint32_t read(int address) {
        untilFalling();
        top->reg_addr = address;
        evaluate();
        untilRising();
        uint32_t value = top->reg_rdata;
        top->reg_addr = regStatus;
        evaluate();
        return value;
    }

    uint32_t status() const { return top->reg_rdata; }
    bool lock() const { return top->lock; }
    int earlyQ() const { return top->early_q; }
    bool calFail() const { return top->cal_fail; }
    Code outputs() const {
        Code code;
        code.pvt = top->pvt;
        code.coarse = top->coarse;
        code.mid = top->mid;
        code.row = top->row;
        code.col = top->col;
        code.dither = top->dither;
        return code;
    }
    int dividerRatio() const { return 4 * (top->div_p4 ? 4 : 3) + top->div_s; }

    // lock time since the reset release or a given instant
    double lockHighTime(double from, double to) const {
        double total = 0;
        for (auto& span : lockSpans) {
            double a = std::max(span.first, from), b = std::min(span.second < 0 ? to : span.second, to);
            if (b > a) total += b - a;
        }
        return total;
    }

private:
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vsear_ctrl> top;
    std::mt19937_64 random;
    std::normal_distribution<double> gauss{0, 1};

    // reference
    double referenceEdge;
    bool referenceHigh = false;
    bool nextRise = true;
    int decision = 0;
    double stopFrom = never, stopTo = never;

    // ring
    bool running = false;
    double ringStart = never;
    double startDelay;
    double dcoEdge = never;
    double lastPeriod = nominalPeriod;
    double lastReferenceFall = -1;
    unsigned chain = 0;
    int prescale = 0;

    // divider
    bool held = false;
    int sinceRise = 0;
    bool fb = false;

    bool lockState = false;
    bool dcoEnable = false;
    std::vector<std::pair<double, double>> lockSpans;

    bool stoppedAt(double edge) const { return edge >= stopFrom && edge < stopTo; }

    bool referenceHighAt(double instant) const {
        return lastReferenceRise >= 0 && instant >= lastReferenceRise &&
               (lastReferenceFall < lastReferenceRise || instant < lastReferenceFall);
    }

    void evaluate() {
        top->eval();
        watch();
    }

    void watch() {
        bool enable = top->dco_en;
        if (enable && !dcoEnable && !running) ringStart = time + startDelay;
        if (!enable && dcoEnable) {
            running = false;
            ringStart = never;
        }
        dcoEnable = enable;

        bool locked = top->lock;
        if (locked && !lockState) {
            if (firstLock < 0) firstLock = time;
            lastLockRise = time;
            lockSpans.push_back({time, -1});
        }
        if (!locked && lockState) {
            lockFalls++;
            lastLockFall = time;
            lockSpans.back().second = time;
        }
        lockState = locked;
        if (top->cal_fail && calFailTime < 0) calFailTime = time;
    }

    void referenceEvent() {
        double edge = referenceEdge;
        bool rise = nextRise;
        nextRise = !nextRise;
        referenceEdge += referencePeriod / 2;
        if (rise) {
            if (stoppedAt(edge)) return;
            int forced = forcedDecision ? forcedDecision(referenceCycles) : -1;
            decision = forced >= 0 ? forced : int(fb);
            referenceHigh = true;
            top->clk_ref = 1;
            evaluate();
            referenceCycles++;
            lastReferenceRise = edge;
        } else if (referenceHigh) {
            referenceHigh = false;
            lastReferenceFall = edge;
            top->clk_ref = 0;
            top->early_q = decision;
            evaluate();
        }
    }

    void startRing() {
        running = true;
        ringStart = never;
        codeRegister = outputs();
        dcoEdge = time;
    }

    void dcoEvent() {
        bool change = false;

        // divider count
        if (!held) {
            int n = dividerRatio();
            sinceRise++;
            if (sinceRise >= n) {
                sinceRise = 0;
                fb = true;
                fbRise();
            } else if (sinceRise == fbHighPeriods(n)) {
                fb = false;
            }
        }

        // retiming chain c0..c9
        unsigned previous = chain;
        chain = ((chain << 1) | (referenceHighAt(time - samplingLead * lastPeriod) ? 1u : 0u)) & 0x3FFu;
        unsigned rising = chain & ~previous;
        unsigned falling = previous & ~chain;
        if (rising & 1u) {
            bool hold = top->div_restart;
            if (held && !hold) sinceRise = 0;
            held = hold;
            if (held) fb = true;
        }
        int sel = top->sel;
        bool loaded = false;
        for (int k = 0; k < 8; k++) {
            if (!(rising >> k & 1u) || !(sel >> k & 1)) continue;
            codeRegister = outputs();
            if (!loaded) recordLoad(k, sel);
            loaded = true;
        }
        if (rising >> 9 & 1u) {
            top->upd_clk = 1;
            change = true;
        }
        if (falling >> 9 & 1u) {
            top->upd_clk = 0;
            change = true;
        }

        // count prescaler
        prescale = (prescale + 1) & 3;
        if ((prescale & 1) == 0) {
            top->clk_cnt = prescale == 2;
            change = true;
        }
        if (change) evaluate();

        double period = law.period(codeRegister.pvt, codeRegister.coarse, codeRegister.mid, codeRegister.units(),
                                   codeRegister.dither);
        if (mix > 0)
            period = (1 - mix) * period + mix * drift.period(codeRegister.pvt, codeRegister.coarse, codeRegister.mid,
                                                             codeRegister.units(), codeRegister.dither);
        if (jitter > 0) period += jitter * gauss(random);
        dcoEdge = time + period;
        lastPeriod = period;
    }

    void fbRise() {
        double error = time - lastReferenceRise;
        if (error > referencePeriod / 2) error -= referencePeriod;
        phaseError = error;
    }

    void recordLoad(int copy, int sel) {
        loads++;
        if (sel == 0 || (sel & (sel - 1))) badSelections++;
        if (lastLoad >= 0) {
            double interval = time - lastLoad;
            if (lastSelection >= 0) selectionPairs[lastSelection][copy]++;
            shortestInterval = std::min(shortestInterval, interval);
            longestInterval = std::max(longestInterval, interval);
        }
        lastLoad = time;
        lastSelection = copy;
    }
};

// Case results
struct Outcome {
    std::string name;
    std::vector<std::string> misses;
    std::vector<std::string> notes;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

int failures = 0;
int casesRun = 0;
bool tracing = false;

// R2_lock_hold settings, which --hold and --noise change for longer balance statistics
double lockHoldTime = 500e-6;
std::vector<double> lockHoldJitters = {0.0, typicalJitter, noiseJitter};

void conclude(const Outcome& outcome) {
    for (auto& note : outcome.notes) std::printf("%s: %s\n", outcome.name.c_str(), note.c_str());
    for (size_t k = 1; k < outcome.misses.size() && k < 12; k++)
        std::printf("%s: also %s\n", outcome.name.c_str(), outcome.misses[k].c_str());
    casesRun++;
    if (outcome.misses.empty()) {
        std::printf("case %s pass\n", outcome.name.c_str());
    } else {
        failures++;
        std::string more = outcome.misses.size() > 1 ? format(" (%zu misses)", outcome.misses.size()) : "";
        std::printf("case %s FAIL %s%s\n", outcome.name.c_str(), outcome.misses[0].c_str(), more.c_str());
    }
    std::fflush(stdout);
}

// One start from reset
struct Start {
    const Fit* fit;
    double scale;
    int n;
    uint64_t seed;
    double jitter;
};

struct Sequence {
    double lockTime = -1;
    double calFailTime = -1;
    bool bandSeen = false;
    bool midSeen = false;
    int retries = 0;
    Code afterBand;
    Code afterMid;
};

std::string describe(const Start& start) {
    return format("%s scale %.6f N %d seed %llu", start.fit->name, start.scale, start.n,
                  (unsigned long long)start.seed);
}

double targetPeriod(int n) {
    return referencePeriod / n;
}

// Reset, NDIV, then clk_ref cycles until lock has held for holdCycles, cal_fail has held for the same, or limit
Sequence runSequence(Loop& loop, int n, double limit, long holdCycles) {
    Sequence result;
    loop.reset();
    double start = loop.resetRelease;
    loop.cycles(3);
    if (n != 16) loop.write(regNdiv, uint32_t(n));
    // the band search's choice when it ends, and the calibrated code when the divider restart begins
    int state = -1;
    long bandLeft = -1, restartEntered = -1;
    long settled = 0;
    while (loop.time - start < limit) {
        loop.untilRising();
        int now = statusState(loop.status());
        if (state == stateBand && now != stateBand && bandLeft < 0) bandLeft = loop.referenceCycles;
        if (state != stateRestart && now == stateRestart && restartEntered < 0) restartEntered = loop.referenceCycles;
        if (state == stateReach && now == stateMid && restartEntered < 0) result.retries++;
        if (bandLeft >= 0 && !result.bandSeen && loop.referenceCycles >= bandLeft + 2) {
            result.bandSeen = true;
            result.afterBand = loop.outputs();
        }
        if (restartEntered >= 0 && !result.midSeen && loop.referenceCycles >= restartEntered + 2) {
            result.midSeen = true;
            result.afterMid = loop.outputs();
        }
        if (tracing && now != state) {
            Code code = loop.outputs();
            std::printf("trace %.3f us state %d PVT %d band %d mid %d fine %d lock %d cal_fail %d N %d\n",
                        (loop.time - start) * 1e6, now, code.pvt, code.coarse, code.mid, code.units(), loop.lock(),
                        loop.calFail(), loop.dividerRatio());
        }
        state = now;
        if (loop.lock() || loop.calFail())
            settled++;
        else
            settled = 0;
        if (settled > holdCycles && (!result.bandSeen || result.midSeen || loop.calFail())) break;
    }
    if (loop.firstLock >= 0) result.lockTime = loop.firstLock - start;
    if (loop.calFailTime >= 0) result.calFailTime = loop.calFailTime - start;
    return result;
}

// Reach of a band or a mid setting with 4 fine LSB to spare
bool bandReaches(const Law& law, const Code& code, double target) {
    return law.period(code.pvt, code.coarse, 0, 4, 0) <= target &&
           target <= law.period(code.pvt, code.coarse, 7, 60, 0);
}

bool midReaches(const Law& law, const Code& code, double target) {
    return law.period(code.pvt, code.coarse, code.mid, 4, 0) <= target &&
           target <= law.period(code.pvt, code.coarse, code.mid, 60, 0);
}

double fineFor(const Law& law, const Code& code, double target) {
    double base = law.period(code.pvt, code.coarse, code.mid, 0, 0);
    return (target - base) / (law.period(code.pvt, code.coarse, code.mid, 1, 0) - base);
}

// Whole reach of the DCO
double fastestPeriod(const Law& law) {
    return law.period(7, 0, 0, 0, 0);
}
double slowestPeriod(const Law& law) {
    return law.period(0, 15, 7, 64, 0);
}

// splitmix64 of the group and index
uint64_t seedOf(int group, int index) {
    uint64_t z = (uint64_t(group) << 32 | uint32_t(index)) + 0x9E3779B97F4A7C15ull;
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return (z ^ (z >> 31)) % 1000000007ull;
}

const Fit& fitNamed(const char* name) {
    for (auto& fit : fits)
        if (std::string(fit.name) == name) return fit;
    std::abort();
}

// Run to lock and hold; returns the lock instant or -1
double lockAndHold(Loop& loop, int n, double limit, long holdCycles) {
    Sequence sequence = runSequence(loop, n, limit, holdCycles);
    if (sequence.lockTime < 0 || !loop.lock()) return -1;
    return loop.firstLock;
}

// Starts over every band boundary
// For every PVT setting and every pair of neighbouring bands, the scale is set so that N x 250 MHz falls at
// random points between the two band centres at that setting, three at N = 14 and two at the other N. Scales
// inside the corner envelope are kept, and at the end settings also those beyond it, where the PVT search has
// no other choice.
std::vector<Start> boundaryStarts(const Fit& fit, int n, int group) {
    std::vector<Start> starts;
    Law law = makeLaw(fit, 1.0);
    std::mt19937_64 random(seedOf(group, n));
    std::uniform_real_distribution<double> uniform(0, 1);
    int index = 0;
    int draws = n == 14 ? 3 : 2;
    for (int pvt = 0; pvt < 8; pvt++)
        for (int k = 0; k < 15; k++)
            for (int draw = 0; draw < draws; draw++) {
                double position = uniform(random);
                double period =
                    law.bandCentre(pvt, k) + position * (law.bandCentre(pvt, k + 1) - law.bandCentre(pvt, k));
                double scale = targetPeriod(n) / period;
                bool inside = scale >= scaleLow && scale <= scaleHigh;
                bool end =
                    (pvt == 7 && scale > scaleHigh && scale < 3) || (pvt == 0 && scale < scaleLow && scale > 0.3);
                if (!inside && !end) continue;
                starts.push_back({&fit, scale, n, seedOf(group, 1000 * n + index++), 0});
            }
    return starts;
}

void boundaryCases(bool withR1, bool withS6, bool withSequence) {
    Outcome r1{"R1_bands", {}, {}}, s6{"S6_P4", {}, {}}, sequence{"sequence", {}, {}};
    double worstLock[19] = {};
    std::string worstLockRun[19];
    int runs = 0, retried = 0;
    std::set<int> covered;
    int midChecked = 0;
    double fineLow[19], fineHigh[19];
    std::fill(fineLow, fineLow + 19, 64.0);
    std::fill(fineHigh, fineHigh + 19, 0.0);
    for (auto& fit : fits) {
        for (int n = 14; n <= 18; n++) {
            for (auto& start : boundaryStarts(fit, n, 1 + int(&fit - fits))) {
                Law law = makeLaw(*start.fit, start.scale);
                Loop loop(law, start.seed, start.jitter);
                Sequence result = runSequence(loop, n, 12e-6, 64);
                runs++;
                retried += result.retries > 0;
                double target = targetPeriod(n);
                std::string where = describe(start);
                bool inside = start.scale >= scaleLow && start.scale <= scaleHigh;

                if (result.calFailTime >= 0)
                    r1.misses.push_back(format("cal_fail at %.2f us for a reachable target (%s)",
                                               result.calFailTime * 1e6, where.c_str()));
                if (!result.bandSeen) {
                    r1.misses.push_back(format("band search never ended (%s)", where.c_str()));
                } else {
                    const Code& band = result.afterBand;
                    if (!bandReaches(law, band, target))
                        r1.misses.push_back(format("PVT %d band %d misses the target with 4 LSB to spare (%s)",
                                                   band.pvt, band.coarse, where.c_str()));
                    for (int k = 0; k < 15; k++)
                        if (law.bandCentre(band.pvt, k) <= target && target < law.bandCentre(band.pvt, k + 1))
                            covered.insert(k);
                    if (n == 14 && !bandReaches(law, band, target))
                        s6.misses.push_back(format("PVT %d band %d misses the target with 4 LSB to spare (%s)",
                                                   band.pvt, band.coarse, where.c_str()));
                }
                if (result.midSeen) {
                    midChecked++;
                    const Code& mid = result.afterMid;
                    fineLow[n] = std::min(fineLow[n], fineFor(law, mid, target));
                    fineHigh[n] = std::max(fineHigh[n], fineFor(law, mid, target));
                    if (!midReaches(law, mid, target))
                        s6.misses.push_back(
                            format("PVT %d band %d mid %d leaves the target at fine %.1f, outside 4 to 60 (%s)",
                                   mid.pvt, mid.coarse, mid.mid, fineFor(law, mid, target), where.c_str()));
                } else if (result.bandSeen && result.calFailTime < 0) {
                    s6.misses.push_back(format("mid search never ended (%s)", where.c_str()));
                }
                if (result.lockTime < 0) {
                    sequence.misses.push_back(format("no lock in 12 us (%s)", where.c_str()));
                } else if (inside && result.lockTime > worstLock[n]) {
                    worstLock[n] = result.lockTime;
                    worstLockRun[n] = where;
                }
            }
        }
    }
    std::string missing;
    for (int k = 0; k < 15; k++)
        if (!covered.count(k)) missing += format(" %d", k);
    if (!missing.empty())
        r1.misses.push_back("no target fell between band centres" + missing + " at the chosen PVT setting");
    r1.notes.push_back(
        format("%d starts, %zu of 15 band boundaries crossed at the chosen PVT setting, %d moved by the "
               "reach check after the mid search",
               runs, covered.size(), retried));
    s6.notes.push_back(format("mid reach checked in %d starts at N = 14 to 18", midChecked));
    for (int n = 14; n <= 18; n++)
        if (fineHigh[n] > 0)
            s6.notes.push_back(
                format("N %d: the target needs fine %.1f to %.1f after the mid search", n, fineLow[n], fineHigh[n]));
    for (int n = 14; n <= 18; n++)
        sequence.notes.push_back(format("worst lock time at N %d inside the corner envelope %.2f us (%s)", n,
                                        worstLock[n] * 1e6, worstLockRun[n].c_str()));
    if (withR1) conclude(r1);
    if (withS6) conclude(s6);
    if (withSequence) conclude(sequence);
}

// R1: cal_fail for targets 1% inside and 1% outside the end bands
void calFailEdges() {
    Outcome outcome{"R1_cal_fail", {}, {}};
    int runs = 0;
    for (auto& fit : fits) {
        Law unit = makeLaw(fit, 1.0);
        for (int n = 14; n <= 18; n++) {
            double target = targetPeriod(n);
            struct Edge {
                const char* name;
                double scale;
                bool reachable;
            } edges[] = {
                {"1% inside the fastest setting", target / (1.01 * fastestPeriod(unit)), true},
                {"1% outside the fastest setting", target / (0.99 * fastestPeriod(unit)), false},
                {"1% inside the slowest setting", target / (0.99 * slowestPeriod(unit)), true},
                {"1% outside the slowest setting", target / (1.01 * slowestPeriod(unit)), false},
            };
            for (auto& edge : edges) {
                Start start{&fit, edge.scale, n, seedOf(20, runs), 0};
                Law law = makeLaw(fit, edge.scale);
                Loop loop(law, start.seed, 0);
                Sequence result = runSequence(loop, n, 12e-6, 64);
                runs++;
                std::string where = std::string(edge.name) + ", " + describe(start);
                if (edge.reachable) {
                    if (result.calFailTime >= 0)
                        outcome.misses.push_back(
                            format("cal_fail at %.2f us, %s", result.calFailTime * 1e6, where.c_str()));
                    else if (result.lockTime < 0)
                        outcome.misses.push_back(format("no lock in 12 us, %s", where.c_str()));
                } else {
                    if (result.calFailTime < 0)
                        outcome.misses.push_back(format("no cal_fail in 12 us, %s", where.c_str()));
                    if (result.lockTime >= 0)
                        outcome.misses.push_back(format("lock at %.2f us, %s", result.lockTime * 1e6, where.c_str()));
                }
            }
        }
    }
    outcome.notes.push_back(format("%d starts, every fit and N", runs));
    conclude(outcome);
}

// A calibration that cannot succeed
void calFailStop() {
    Outcome outcome{"cal_fail_stop", {}, {}};
    const Fit& fit = fitNamed("typical");
    Law unit = makeLaw(fit, 1.0);
    int runs = 0;
    double latest = 0;
    for (int n : {14, 16, 18}) {
        double target = targetPeriod(n);
        for (double scale : {1.1 * target / fastestPeriod(unit), 0.9 * target / slowestPeriod(unit)}) {
            Start start{&fit, scale, n, seedOf(3, runs), 0};
            Law law = makeLaw(fit, scale);
            Loop loop(law, start.seed, 0);
            Sequence result = runSequence(loop, n, 12e-6, 4);
            runs++;
            std::string where =
                describe(start) + (scale > 1 ? ", target beyond the fastest" : ", target beyond the slowest");
            if (result.calFailTime < 0 || !loop.calFail()) {
                outcome.misses.push_back(format("no cal_fail in 12 us, %s", where.c_str()));
                continue;
            }
            latest = std::max(latest, result.calFailTime);
            Code before = loop.outputs();
            int state = statusState(loop.status());
            bool moved = false, lockSeen = loop.lock(), dropped = false;
            for (int k = 0; k < 500; k++) {
                loop.untilRising();
                Code now = loop.outputs();
                if (now.pvt != before.pvt || now.coarse != before.coarse || now.mid != before.mid ||
                    now.row != before.row || now.col != before.col || statusState(loop.status()) != state)
                    moved = true;
                lockSeen = lockSeen || loop.lock();
                dropped = dropped || !loop.calFail();
            }
            if (moved) outcome.misses.push_back(format("the sequencer went on after cal_fail, %s", where.c_str()));
            if (lockSeen || loop.firstLock >= 0) outcome.misses.push_back(format("lock high, %s", where.c_str()));
            if (dropped) outcome.misses.push_back(format("cal_fail fell, %s", where.c_str()));
        }
    }
    outcome.notes.push_back(format(
        "%d starts 10%% beyond either end; cal_fail at %.2f us latest, codes watched 2 us after", runs, latest * 1e6));
    conclude(outcome);
}

// Decision balance over 64-cycle windows taken every 16 cycles, as the lock detector takes them, with the runs of
// consecutive windows beyond the balance limit
struct BalanceWatch {
    static const int limit = 48;
    static const int longest = 16;
    int window[64] = {};
    int filled = 0, position = 0, balance = 0, sinceWindow = 0, run = 0;
    long windows = 0, beyond = 0;
    double sumSquares = 0;
    int largest = 0;
    long runs[longest + 1] = {};

    void endRun() {
        if (run > 0) runs[std::min(run, longest)]++;
        run = 0;
    }

    // out of tracking: the next window starts afresh
    void restart() {
        endRun();
        filled = position = balance = sinceWindow = 0;
    }

    void add(int early) {
        int step = early ? 1 : -1;
        if (filled == 64) balance -= window[position];
        window[position] = step;
        balance += step;
        position = (position + 1) % 64;
        filled = std::min(filled + 1, 64);
        if (++sinceWindow < 16 || filled < 64) return;
        sinceWindow = 0;
        windows++;
        sumSquares += double(balance) * balance;
        largest = std::max(largest, std::abs(balance));
        if (std::abs(balance) > limit) {
            beyond++;
            run++;
        } else {
            endRun();
        }
    }

    void merge(const BalanceWatch& other) {
        windows += other.windows;
        beyond += other.beyond;
        sumSquares += other.sumSquares;
        largest = std::max(largest, other.largest);
        for (int k = 0; k <= longest; k++) runs[k] += other.runs[k];
        if (other.run > 0) runs[std::min(other.run, longest)]++;
    }

    int longestRun() const {
        int found = run;
        for (int k = 1; k <= longest; k++)
            if (runs[k]) found = std::max(found, k);
        return found;
    }

    std::string summary() const {
        std::string text = format("%ld windows, balance rms %.1f, largest %d, beyond +-%d in %ld (%.2g)", windows,
                                  std::sqrt(sumSquares / std::max(windows, 1L)), largest, limit, beyond,
                                  double(beyond) / std::max(windows, 1L));
        text += ", runs of 1, 2, 3... windows beyond:";
        int last = longestRun();
        for (int k = 1; k <= std::max(last, 1); k++) text += format(" %ld", runs[k] + (k == std::min(run, longest)));
        return text;
    }
};

// R2: lock held
// Lock is counted over 500 us after it first rises, and the decision balance of every 64-cycle window in tracking
// is kept, so that the loss rule can be judged against the noise's own runs of one-sided windows.
void lockHold() {
    Outcome outcome{"R2_lock_hold", {}, {}};
    const Fit& fit = fitNamed("typical");
    const double holdTime = lockHoldTime;
    const std::vector<double>& jitters = lockHoldJitters;
    std::vector<BalanceWatch> totals(jitters.size());
    int runs = 0;
    for (int n : {14, 16, 18})
        for (size_t level = 0; level < jitters.size(); level++) {
            double jitter = jitters[level];
            Start start{&fit, 1.0, n, seedOf(4, runs++), jitter};
            Loop loop(makeLaw(fit, 1.0), start.seed, jitter);
            std::string where = describe(start) + (jitter > 0 ? format(", noise %.0f fs", jitter * 1e15) : ", noiseless");
            double locked = lockAndHold(loop, n, 12e-6, 1);
            if (locked < 0) {
                outcome.misses.push_back(format("no lock in 12 us, %s", where.c_str()));
                continue;
            }
            double worstError = 0, sumSquares = 0;
            long count = 0;
            int lowest = 64, highest = 0;
            int falls = loop.lockFalls;
            double firstFall = -1;
            BalanceWatch balance;
            while (loop.time < locked + holdTime) {
                loop.untilRising();
                if (statusState(loop.status()) == stateTrack)
                    balance.add(loop.earlyQ());
                else
                    balance.restart();
                if (firstFall < 0 && loop.lockFalls > falls) firstFall = loop.lastLockFall;
                if (!loop.lock()) continue;
                worstError = std::max(worstError, std::fabs(loop.phaseError));
                sumSquares += loop.phaseError * loop.phaseError;
                count++;
                int units = loop.codeRegister.units();
                lowest = std::min(lowest, units);
                highest = std::max(highest, units);
            }
            totals[level].merge(balance);
            double high = loop.lockHighTime(locked, locked + holdTime);
            if (loop.lockFalls > falls || high < holdTime * (1 - 1e-9))
                outcome.misses.push_back(
                    format("lock high %.2f us of %.0f us after the first lock, fell %d time%s, first %.2f us "
                           "after it, %s",
                           high * 1e6, holdTime * 1e6, loop.lockFalls - falls, loop.lockFalls - falls > 1 ? "s" : "",
                           (firstFall - locked) * 1e6, where.c_str()));
            outcome.notes.push_back(
                format("%s: lock at %.2f us, high %.2f of %.0f us, in lock error rms %.2f ps, worst %.2f ps, "
                       "fine %d to %d, longest run of windows beyond +-%d: %d",
                       where.c_str(), (locked - loop.resetRelease) * 1e6, high * 1e6, holdTime * 1e6,
                       std::sqrt(sumSquares / std::max(count, 1L)) * 1e12, worstError * 1e12, lowest, highest,
                       BalanceWatch::limit, balance.longestRun()));
        }
    for (size_t level = 0; level < jitters.size(); level++)
        outcome.notes.push_back(format("balance at %s, N 14 to 18: %s",
                                       jitters[level] > 0 ? format("%.0f fs", jitters[level] * 1e15).c_str()
                                                          : "no noise",
                                       totals[level].summary().c_str()));
    conclude(outcome);
}

// R2: a 5-on 5-off decision pattern reads as locked
void lockPattern() {
    Outcome outcome{"R2_pattern", {}, {}};
    const Fit& fit = fitNamed("typical");
    Start start{&fit, 1.0, 16, seedOf(5, 0), 0};
    Loop loop(makeLaw(fit, 1.0), start.seed, 0);
    double locked = lockAndHold(loop, 16, 12e-6, 1);
    if (locked < 0) {
        outcome.misses.push_back("no lock in 12 us before the pattern");
    } else {
        loop.cycles(1250);
        long from = loop.referenceCycles;
        loop.forcedDecision = [from](long cycle) { return int(((cycle - from) / 5) % 2 == 0); };
        double begin = loop.time;
        int falls = loop.lockFalls;
        bool wasLocked = loop.lock();
        loop.cycles(5000);
        double high = loop.lockHighTime(begin, loop.time);
        if (!wasLocked || loop.lockFalls > falls || !loop.lock())
            outcome.misses.push_back(format("lock high %.2f us of %.2f us under the pattern, %d falls", high * 1e6,
                                            (loop.time - begin) * 1e6, loop.lockFalls - falls));
        outcome.notes.push_back(
            format("5-on 5-off decisions for 5000 cycles from lock at N 16: lock high %.2f of %.2f us", high * 1e6,
                   (loop.time - begin) * 1e6));
    }
    conclude(outcome);
}

// R2: a loop that no longer holds the reference drops lock under noise
// From lock at N = 16 with the worst corner's jitter, the detector is stuck at one sign, or the DCO law steps by
// 0.25% (about 15 fine LSB, which the integrator at 1/64 LSB a decision cannot follow without slipping, and under
// one count in 64 cycles) or by 2% (five counts, beyond the fine range). One-sided decisions pass the balance
// limit within 57 cycles whatever the window held, the next block ends within 16 more, and the rule then waits
// 11 blocks, so the balance cases must drop lock within 260 cycles (1.04 us) and the count cases within one
// window and one block (0.32 us). Lock must return within 10 us of the fall.
void realLoss() {
    Outcome outcome{"R2_real_loss", {}, {}};
    const Fit& fit = fitNamed("typical");
    struct Disturbance {
        const char* name;
        int forced;
        double step;
        double limit;
    } disturbances[] = {
        {"decisions stuck early", 1, 0, 1.04e-6},    {"decisions stuck late", 0, 0, 1.04e-6},
        {"DCO 0.25% slower", -1, 0.0025, 1.04e-6},   {"DCO 0.25% faster", -1, -0.0025, 1.04e-6},
        {"DCO 2% slower", -1, 0.02, 0.32e-6},        {"DCO 2% faster", -1, -0.02, 0.32e-6},
    };
    int runs = 0;
    for (auto& disturbance : disturbances) {
        Start start{&fit, 1.0, 16, seedOf(12, runs++), noiseJitter};
        Loop loop(makeLaw(fit, 1.0), start.seed, noiseJitter);
        std::string where =
            std::string(disturbance.name) + ", " + describe(start) + format(", noise %.0f fs", noiseJitter * 1e15);
        if (lockAndHold(loop, 16, 12e-6, 1) < 0) {
            outcome.misses.push_back(format("no lock in 12 us, %s", where.c_str()));
            continue;
        }
        loop.cycles(1250);
        if (!loop.lock()) {
            outcome.misses.push_back(format("lock fell before the disturbance, %s", where.c_str()));
            continue;
        }
        int falls = loop.lockFalls;
        double begin = loop.time;
        int forced = disturbance.forced;
        if (forced >= 0) loop.forcedDecision = [forced](long) { return forced; };
        loop.law.scale *= 1 + disturbance.step;
        double fell = -1;
        while (loop.time < begin + 4e-6) {
            loop.untilRising();
            if (loop.lockFalls > falls) {
                fell = loop.lastLockFall - begin;
                break;
            }
        }
        loop.forcedDecision = nullptr;
        double regained = -1;
        if (fell >= 0)
            while (loop.time < begin + fell + 10e-6) {
                loop.untilRising();
                if (loop.lock()) {
                    regained = loop.lastLockRise - (begin + fell);
                    break;
                }
            }
        if (fell < 0)
            outcome.misses.push_back(format("lock held 4 us, %s", where.c_str()));
        else if (fell > disturbance.limit)
            outcome.misses.push_back(
                format("lock fell %.3f us after it, beyond %.2f us, %s", fell * 1e6, disturbance.limit * 1e6,
                       where.c_str()));
        if (fell >= 0 && regained < 0) outcome.misses.push_back(format("no lock within 10 us of the fall, %s", where.c_str()));
        outcome.notes.push_back(format("%s: lock fell %.3f us (%.0f cycles) after it, returned %.2f us after the fall",
                                       where.c_str(), fell * 1e6, fell / referencePeriod, regained * 1e6));
    }
    conclude(outcome);
}

// R2: NDIV 16 to 14 and 16 to 15 in lock
void ndivChange() {
    Outcome outcome{"R2_ndiv", {}, {}};
    const Fit& fit = fitNamed("typical");
    int runs = 0;
    double worst = 0;
    for (int to : {14, 15})
        for (double scale : {1.0, 1.0, 0.72, 1.40}) {
            Start start{&fit, scale, 16, seedOf(6, runs++), 0};
            Loop loop(makeLaw(fit, scale), start.seed, 0);
            std::string where = describe(start) + format(" to N %d", to);
            if (lockAndHold(loop, 16, 12e-6, 1) < 0) {
                outcome.misses.push_back(format("no lock at N 16 in 12 us, %s", where.c_str()));
                continue;
            }
            loop.cycles(500);
            int falls = loop.lockFalls;
            double written = loop.time;
            loop.write(regNdiv, uint32_t(to));
            double dropped = -1, regained = -1;
            while (loop.time < written + 8e-6) {
                loop.untilRising();
                if (dropped < 0 && loop.lockFalls > falls) dropped = loop.lastLockFall - written;
                if (dropped >= 0 && loop.lock()) {
                    regained = loop.lastLockRise - written;
                    break;
                }
            }
            if (loop.dividerRatio() != to)
                outcome.misses.push_back(format("divider at %d, %s", loop.dividerRatio(), where.c_str()));
            if (dropped < 0 || dropped > 0.1e-6)
                outcome.misses.push_back(format("lock did not drop within 0.1 us of the write, %s", where.c_str()));
            else if (regained < 0 || regained > 5e-6)
                outcome.misses.push_back(
                    format("lock regained %s, %s",
                           regained < 0 ? "not within 8 us" : format("%.2f us after the write", regained * 1e6).c_str(),
                           where.c_str()));
            if (regained > 0) worst = std::max(worst, regained);
        }
    outcome.notes.push_back(format("%d writes, lock regained %.2f us after the write at worst", runs, worst * 1e6));
    conclude(outcome);
}

// R2: a stopped reference drops lock
void referenceStop() {
    Outcome outcome{"R2_ref_stop", {}, {}};
    const Fit& fit = fitNamed("typical");
    Start start{&fit, 1.0, 16, seedOf(7, 0), 0};
    Loop loop(makeLaw(fit, 1.0), start.seed, 0);
    if (lockAndHold(loop, 16, 12e-6, 1) < 0) {
        outcome.misses.push_back("no lock in 12 us before the stop");
    } else {
        loop.cycles(500);
        double from = loop.time + 1e-9;
        loop.stopReference(from, 1e-6);
        int falls = loop.lockFalls;
        loop.runUntil(from + 1e-6);
        bool dropped = loop.lockFalls > falls && !loop.lock();
        double fell = dropped ? loop.lastLockFall - from : -1;
        double regained = -1;
        while (loop.time < from + 11e-6) {
            loop.untilRising();
            if (loop.lock()) {
                regained = loop.lastLockRise - (from + 1e-6);
                break;
            }
        }
        if (!dropped) outcome.misses.push_back("lock stayed high through 1 us without reference");
        if (dropped && regained < 0) outcome.misses.push_back("no lock within 10 us of the reference's return");
        outcome.notes.push_back(format("lock fell %.3f us into the stop, regained %.2f us after the reference returned",
                                       fell * 1e6, regained * 1e6));
    }
    conclude(outcome);
}

// R7: selection pairs and update intervals
void selection() {
    Outcome outcome{"R7_selection", {}, {}};
    const Fit& fit = fitNamed("typical");
    int runs = 0;
    for (int n : {14, 16, 18}) {
        Start start{&fit, 1.0, n, seedOf(8, runs++), 0};
        Loop loop(makeLaw(fit, 1.0), start.seed, 0);
        std::string where = describe(start);
        if (lockAndHold(loop, n, 12e-6, 1) < 0) {
            outcome.misses.push_back(format("no lock in 12 us, %s", where.c_str()));
            continue;
        }
        loop.cycles(2);
        std::fill(&loop.selectionPairs[0][0], &loop.selectionPairs[0][0] + 64, 0);
        loop.shortestInterval = never;
        loop.longestInterval = 0;
        long loadsBefore = loop.loads, badBefore = loop.badSelections;
        long cyclesBefore = loop.referenceCycles;
        loop.cycles(4000);
        int pairs = 0;
        for (auto& row : loop.selectionPairs)
            for (int count : row) pairs += count > 0;
        long loads = loop.loads - loadsBefore, bad = loop.badSelections - badBefore;
        long cycles = loop.referenceCycles - cyclesBefore;
        double shortest = (loop.shortestInterval / referencePeriod - 1) * n;
        double longest = (loop.longestInterval / referencePeriod - 1) * n;
        if (pairs < 64)
            outcome.misses.push_back(format("%d of 64 selection pairs in 4000 cycles, %s", pairs, where.c_str()));
        if (bad > 0) outcome.misses.push_back(format("%ld selections not one-hot, %s", bad, where.c_str()));
        if (loads != cycles)
            outcome.misses.push_back(format("%ld updates in %ld cycles, %s", loads, cycles, where.c_str()));
        if (std::fabs(shortest + 7) > 0.25 || std::fabs(longest - 7) > 0.25)
            outcome.misses.push_back(
                format("update intervals span 1 %+.2f/N to 1 %+.2f/N, %s", shortest, longest, where.c_str()));
        outcome.notes.push_back(format("N %d: %d of 64 pairs, intervals 1 %+.2f/N to 1 %+.2f/N of the reference period",
                                       n, pairs, shortest, longest));
    }
    conclude(outcome);
}

// R8: CODE holds fine 0 and 64, BANDSTEP reads back
void codeRegister() {
    Outcome outcome{"R8_code", {}, {}};
    const Fit& fit = fitNamed("typical");
    Loop loop(makeLaw(fit, 1.0), seedOf(9, 0), 0);
    loop.reset();
    loop.cycles(3);
    loop.write(regCtrl, ctrlEnable | ctrlRss | ctrlManual);
    for (int fine : {0, 64, 37}) {
        CodeFields code{5, fine, 3, 9, 2};
        loop.write(regCode, packCode(code));
        loop.cycles(4);
        CodeFields back = unpackCode(loop.read(regCode));
        loop.cycles(2);
        if (back.fine != fine || back.pvt != code.pvt || back.coarse != code.coarse || back.mid != code.mid)
            outcome.misses.push_back(
                format("CODE written with PVT %d band %d mid %d fine %d reads PVT %d band %d mid %d fine %d", code.pvt,
                       code.coarse, code.mid, fine, back.pvt, back.coarse, back.mid, back.fine));
        Code held = loop.codeRegister;
        if (held.units() != fine || held.pvt != code.pvt || held.coarse != code.coarse || held.mid != code.mid)
            outcome.misses.push_back(format("CODE fine %d reaches the DCO as PVT %d band %d mid %d and %d fine units",
                                            fine, held.pvt, held.coarse, held.mid, held.units()));
    }

    // BANDSTEP at reset and after a write
    uint32_t bandstep = loop.read(regBandstep);
    if (bandstep != 194) outcome.misses.push_back(format("BANDSTEP reads %u after reset, not 194", bandstep));
    loop.write(regBandstep, 262);
    bandstep = loop.read(regBandstep);
    if (bandstep != 262) outcome.misses.push_back(format("BANDSTEP written 262 reads %u", bandstep));
    uint32_t midstep = loop.read(regMidstep);
    if (midstep != 260) outcome.misses.push_back(format("MIDSTEP reads %u after the BANDSTEP write, not 260", midstep));
    outcome.notes.push_back(
        "manual codes with fine 0, 64 and 37 written, read back and counted at the DCO's fine array");
    outcome.notes.push_back("BANDSTEP read at reset and after a write of 262, MIDSTEP unchanged by it");
    conclude(outcome);
}

// A slow ramp of the DCO law, counting the steps of one code field (the handovers) and describing the first fall
// of lock
struct Ramp {
    Loop& loop;
    std::function<int(const Code&)> field;
    std::function<void(double)> apply;
    std::string handover;
    double rate;
    double begin;
    int last;
    bool wasLocked;
    double moved = 0, worstError = 0, lastHandover = -1;
    int ups = 0, downs = 0;
    std::string firstFall;

    Ramp(Loop& loopValue, std::function<int(const Code&)> fieldValue, std::function<void(double)> applyValue,
         const std::string& handoverName, double rateValue)
        : loop(loopValue), field(fieldValue), apply(applyValue), handover(handoverName), rate(rateValue),
          begin(loopValue.time), last(fieldValue(loopValue.outputs())), wasLocked(loopValue.lock()) {}

    // total in fine LSB of code, then hold cycles at the end
    void run(double total, long hold) {
        long steps = long(std::fabs(total) / rate);
        for (long k = 0; k < steps + hold; k++) {
            if (k < steps) moved += total > 0 ? rate : -rate;
            apply(moved);
            loop.untilRising();
            if (loop.lock()) worstError = std::max(worstError, std::fabs(loop.phaseError));
            Code now = loop.outputs();
            int value = field(now);
            if (value > last) ups++;
            if (value < last) downs++;
            if (value != last) lastHandover = loop.time;
            if (wasLocked && !loop.lock() && firstFall.empty())
                firstFall = format(
                    "first fall %.2f us into the drift, %s, at PVT %d band %d mid %d fine %d, phase error %.2f ps, "
                    "STATUS state %d",
                    (loop.time - begin) * 1e6,
                    lastHandover < 0
                        ? ("no " + handover + " before it").c_str()
                        : format("%.3f us after a %s", (loop.time - lastHandover) * 1e6, handover.c_str()).c_str(),
                    now.pvt, now.coarse, now.mid, loop.codeRegister.units(), loop.phaseError * 1e12,
                    statusState(loop.status()));
            wasLocked = loop.lock();
            last = value;
        }
    }
};

// S2 and P2: slow drift across the fine range hands over to the mid bank
// The first ramp runs toward the end of the band's reach with more room and stops 8 LSB short of it; the second
// runs back past the start toward the other end, again 8 LSB short, so that both directions hand over and the
// target never leaves the band. The rate, 1/2048 LSB a cycle (about 20 ppm a microsecond), is far faster than
// any temperature drift and still slow against the loop, whose integrator follows it with a bias of 2 in 64
// decisions.
void drift() {
    Outcome outcome{"S2_P2_drift", {}, {}};
    int runs = 0;
    const double rate = 1.0 / 2048;
    // the last start writes MIDSTEP with the fit's own mid step in place of the default
    for (const char* name : {"typical", "low_overlap", "high_overlap", "typical", "typical"}) {
        const Fit& fit = fitNamed(name);
        double jitter = runs == 3 ? noiseJitter : 0;
        bool exact = runs == 4;
        Start start{&fit, 1.0, 16, seedOf(10, runs++), jitter};
        Loop loop(makeLaw(fit, 1.0), start.seed, jitter);
        std::string where = describe(start) + (jitter > 0 ? format(", noise %.0f fs", jitter * 1e15) : ", noiseless");
        if (exact) where += format(", MIDSTEP written %d", int(std::lround(fit.midToFine * 8)));
        double locked = lockAndHold(loop, 16, 12e-6, 1);
        if (locked < 0) {
            outcome.misses.push_back(format("no lock in 12 us, %s", where.c_str()));
            continue;
        }
        if (exact) loop.write(regMidstep, uint32_t(std::lround(fit.midToFine * 8)));
        loop.cycles(1250);

        // drift in fine LSB of period; a longer period lowers the code
        Code code = loop.codeRegister;
        double scale0 = loop.law.scale;
        double lsb = loop.law.tf / loop.law.period(code.pvt, code.coarse, code.mid, code.units(), 0) * scale0 *
                     loop.law.s[code.pvt];
        double position = code.mid * fit.midToFine + code.units();
        double roomDown = position - 4 - 8, roomUp = 7 * fit.midToFine + 60 - position - 8;
        double first = roomDown >= roomUp ? std::min(roomDown, 100.0) : -std::min(roomUp, 100.0);
        double second = first > 0 ? -(first + std::min(roomUp, 60.0)) : -first + std::min(roomDown, 60.0);

        int falls = loop.lockFalls;
        double begin = loop.time;
        Ramp ramp(loop, [](const Code& now) { return now.mid; },
                  [&loop, scale0, lsb](double moved) { loop.law.scale = scale0 * (1 + moved * lsb); }, "handover", rate);
        ramp.run(first, 2500);
        int downsFirst = ramp.downs, upsFirst = ramp.ups;
        ramp.run(second, 2500);
        int downs = ramp.downs, ups = ramp.ups;
        int downsSecond = downs - downsFirst, upsSecond = ups - upsFirst;
        double worstError = ramp.worstError;
        bool downward = first > 0;
        double high = loop.lockHighTime(begin, loop.time);
        if (loop.lockFalls > falls)
            outcome.misses.push_back(format("lock fell %d time%s, high %.1f of %.1f us, %s; %s", loop.lockFalls - falls,
                                            loop.lockFalls - falls > 1 ? "s" : "", high * 1e6,
                                            (loop.time - begin) * 1e6, where.c_str(), ramp.firstFall.c_str()));
        if ((downward ? downsFirst : upsFirst) == 0 || (downward ? upsSecond : downsSecond) == 0)
            outcome.misses.push_back(
                format("no handover in one direction (%d down, %d up), %s", downs, ups, where.c_str()));
        outcome.notes.push_back(
            format("%s: from mid %d fine %d, drift %+.0f then %+.0f LSB, %d down and %d up handovers "
                   "over %.0f us, worst phase error in lock %.2f ps",
                   where.c_str(), code.mid, code.units(), first, second, downs, ups, (loop.time - begin) * 1e6,
                   worstError * 1e12));
    }
    outcome.notes.push_back("drift of 1/2048 fine LSB of period a reference cycle, each ramp followed by 10 us held");
    conclude(outcome);
}

// S2: slow drift across bands hands over to the band
// With the law scaled so that N x 250 MHz sits at the band 7 centre of PVT setting 4, the code rises until it is
// 16 LSB past its second band handover up, holds, then falls until it is 16 LSB past its second one down and holds.
// At 1/512 LSB a cycle, four times the rate of S2_P2_drift, the integrator follows with a bias of 8 in 64 decisions.
void bandDrift() {
    Outcome outcome{"S2_band_drift", {}, {}};
    int runs = 0;
    const double rate = 1.0 / 512;
    const double margin = 16;
    // The overlap fits write BANDSTEP with their own value and the typical runs keep the reset value, but for
    // the last, which writes 3 LSB over the fit's own value, more than any pair of bands of the dco bench leaves
    for (const char* name : {"typical", "low_overlap", "high_overlap", "typical", "typical"}) {
        const Fit& fit = fitNamed(name);
        Law unit = makeLaw(fit, 1.0);
        double scale = targetPeriod(16) / unit.bandCentre(4, 7);
        double jitter = runs == 3 ? noiseJitter : 0;
        bool offset = runs == 4;
        bool written = std::string(name) != "typical" || offset;
        int bandstep = int(std::lround(8 * (unit.tc - 5 * unit.tm) / unit.tf)) + (offset ? 24 : 0);
        Start start{&fit, scale, 16, seedOf(13, runs++), jitter};
        Loop loop(makeLaw(fit, scale), start.seed, jitter);
        std::string where = describe(start) + (jitter > 0 ? format(", noise %.0f fs", jitter * 1e15) : ", noiseless");
        where += written ? format(", BANDSTEP written %d", bandstep)
                         : format(", BANDSTEP at reset 194 against the fit's %d", bandstep);
        if (lockAndHold(loop, 16, 12e-6, 1) < 0) {
            outcome.misses.push_back(format("no lock in 12 us, %s", where.c_str()));
            continue;
        }
        if (written) loop.write(regBandstep, uint32_t(bandstep));
        loop.cycles(1250);

        // The scale moves the code by exactly the given LSB, and the band hands over at 60 LSB of mid 7 and at
        // 4 LSB of mid 0.
        Code code = loop.codeRegister;
        double scale0 = loop.law.scale;
        double lsb = loop.law.tf / loop.law.period(code.pvt, code.coarse, code.mid, code.units(), 0) * scale0 *
                     loop.law.s[code.pvt];
        double position = code.mid * fit.midToFine + code.units();
        double top = 7 * fit.midToFine + 60;
        double rise = top - position + unit.tc / unit.tf + margin;
        double fall = top - 4 + 2 * margin;

        int falls = loop.lockFalls;
        double begin = loop.time;
        Ramp ramp(loop, [](const Code& now) { return now.coarse; },
                  [&loop, scale0, lsb](double moved) { loop.law.scale = scale0 / (1 + moved * lsb); }, "band handover",
                  rate);
        ramp.run(rise, 2500);
        int upsFirst = ramp.ups, downsFirst = ramp.downs;
        ramp.run(-fall, 2500);
        int upsSecond = ramp.ups - upsFirst, downsSecond = ramp.downs - downsFirst;
        double high = loop.lockHighTime(begin, loop.time);
        if (loop.lockFalls > falls || high < (loop.time - begin) * (1 - 1e-9))
            outcome.misses.push_back(format("lock fell %d time%s, high %.1f of %.1f us, %s; %s", loop.lockFalls - falls,
                                            loop.lockFalls - falls == 1 ? "" : "s", high * 1e6,
                                            (loop.time - begin) * 1e6, where.c_str(),
                                            ramp.firstFall.empty() ? "lock low from the start" : ramp.firstFall.c_str()));
        if (upsFirst < 2 || downsSecond < 2)
            outcome.misses.push_back(format("%d band handovers up on the rise and %d down on the fall, %s", upsFirst,
                                            downsSecond, where.c_str()));
        outcome.notes.push_back(
            format("%s: from PVT %d band %d mid %d fine %d, code %+.0f then %+.0f LSB, band handovers %d up and %d "
                   "down on the rise, %d up and %d down on the fall, ends at band %d, over %.0f us, worst phase error "
                   "in lock %.2f ps",
                   where.c_str(), code.pvt, code.coarse, code.mid, code.units(), rise, -fall, upsFirst, downsFirst,
                   upsSecond, downsSecond, loop.outputs().coarse, (loop.time - begin) * 1e6, ramp.worstError * 1e12));
    }
    outcome.notes.push_back("drift of 1/512 fine LSB of period a reference cycle, each ramp followed by 10 us held");
    conclude(outcome);
}

// S2: drift past the end of the coarse range recalibrates
// From lock at N = 16, the typical fit's period grows at 1/256 fine LSB a cycle until the code has passed band 0,
// mid 0 by 64 LSB, and then holds. The band handovers carry the code to band 0, lock falls at the fine end stop,
// and the logic calibrates again from the PVT search. The case passes when lock returns within 10 us of the fall
// at a stronger PVT setting without cal_fail, and holds to the end.
void bandEnd() {
    Outcome outcome{"S2_band_end", {}, {}};
    const Fit& fit = fitNamed("typical");
    Start start{&fit, 1.0, 16, seedOf(14, 0), 0};
    Loop loop(makeLaw(fit, 1.0), start.seed, 0);
    std::string where = describe(start);
    if (lockAndHold(loop, 16, 12e-6, 1) < 0) {
        outcome.misses.push_back(format("no lock in 12 us, %s", where.c_str()));
    } else {
        loop.cycles(1250);
        Code code = loop.codeRegister;
        double scale0 = loop.law.scale;
        double lsb = loop.law.tf / loop.law.period(code.pvt, code.coarse, code.mid, code.units(), 0) * scale0 *
                     loop.law.s[code.pvt];
        // the scale stretches the whole period, so the code falls by less than the stretch in LSB
        double span = code.coarse * loop.law.tc / loop.law.tf + code.mid * fit.midToFine + code.units() + 64;
        double stretch = span / (1 - span * lsb);
        int falls = loop.lockFalls;
        Ramp ramp(loop, [](const Code& now) { return now.pvt; },
                  [&loop, scale0, lsb](double moved) { loop.law.scale = scale0 * (1 + moved * lsb); }, "PVT change",
                  1.0 / 256);
        ramp.run(stretch, 5000);
        double fell = loop.lockFalls > falls ? loop.lastLockFall : -1;
        double returned = fell >= 0 && loop.lastLockRise > fell ? loop.lastLockRise - fell : -1;
        Code end = loop.outputs();
        if (fell < 0) outcome.misses.push_back(format("lock never fell past the coarse range, %s", where.c_str()));
        if (loop.lockFalls - falls > 1)
            outcome.misses.push_back(format("lock fell %d times, %s", loop.lockFalls - falls, where.c_str()));
        if (fell >= 0 && (returned < 0 || returned > 10e-6))
            outcome.misses.push_back(format("lock did not return within 10 us of the fall, %s", where.c_str()));
        if (loop.calFailTime >= 0) outcome.misses.push_back(format("cal_fail set, %s", where.c_str()));
        if (end.pvt <= code.pvt)
            outcome.misses.push_back(format("ends at PVT %d from PVT %d, %s", end.pvt, code.pvt, where.c_str()));
        if (!loop.lock()) outcome.misses.push_back(format("lock low at the end, %s", where.c_str()));
        outcome.notes.push_back(format("%s: from PVT %d band %d mid %d fine %d, code down by %.0f LSB; lock fell "
                                       "%.1f us into the ramp at PVT %d, returned %.2f us later, ends at PVT %d band %d "
                                       "mid %d fine %d",
                                       where.c_str(), code.pvt, code.coarse, code.mid, code.units(), span,
                                       (fell - ramp.begin) * 1e6, code.pvt, returned * 1e6, end.pvt, end.coarse,
                                       end.mid, end.units()));
    }
    conclude(outcome);
}

// S4: a target left near a fine end stop
void endStop() {
    Outcome outcome{"S4_end_stop", {}, {}};
    const Fit& fit = fitNamed("typical");
    Law unit = makeLaw(fit, 1.0);
    int runs = 0;
    for (int n : {14, 16})
        for (int fine : {3, 6, 58, 61}) {
            bool fast = fine < 32;
            double period = fast ? unit.period(7, 0, 0, fine, 0) : unit.period(0, 15, 7, fine, 0);
            double scale = targetPeriod(n) / period;
            Start start{&fit, scale, n, seedOf(11, runs++), 0};
            Loop loop(makeLaw(fit, scale), start.seed, 0);
            std::string where =
                describe(start) + format(", target at fine %d of the %s end", fine, fast ? "fastest" : "slowest");
            double locked = lockAndHold(loop, n, 12e-6, 1);
            if (loop.calFailTime >= 0) outcome.misses.push_back(format("cal_fail, %s", where.c_str()));
            if (locked < 0) {
                outcome.misses.push_back(format("no lock in 12 us, %s", where.c_str()));
                continue;
            }
            int falls = loop.lockFalls;
            loop.cycles(5000);
            if (loop.lockFalls > falls) outcome.misses.push_back(format("lock fell within 20 us, %s", where.c_str()));
        }
    outcome.notes.push_back(format("%d starts with the target 3 and 6 LSB from either end of the whole reach", runs));
    conclude(outcome);
}

// Temperature drift after calibration, for the model bench
// The file gives DCO laws fitted on transistors (law NAME t0 tc tm tf td s0 .. s7, seconds, s against the fitted
// setting), the white period jitter (jitter SECONDS) and the cases (case NAME N FROM TO RAMP HOLD SEED). A case
// calibrates from reset on law FROM, holds lock for 1250 cycles, then moves every code's period linearly to law TO
// over RAMP reference cycles and holds it there for HOLD more. Each case prints the lock losses after the first
// lock and the share of the ramp at the first one.
int temperatureDrift(const char* file) {
    std::ifstream input(file);
    if (!input) {
        std::printf("cannot read %s\n", file);
        return 2;
    }
    struct DriftCase {
        std::string name, from, to;
        int n;
        long ramp, hold;
        uint64_t seed;
    };
    std::map<std::string, Law> laws;
    std::vector<DriftCase> cases;
    double jitter = -1;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        number++;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        std::string kind, extra;
        words >> kind;
        bool good = false;
        if (kind == "law") {
            std::string name;
            Law law;
            words >> name >> law.t0 >> law.tc >> law.tm >> law.tf >> law.td;
            for (double& s : law.s) words >> s;
            good = bool(words) && !(words >> extra) && law.tf > 0 && law.t0 > 0 && !laws.count(name);
            for (double s : law.s) good = good && s > 0;
            if (good) laws[name] = law;
        } else if (kind == "jitter") {
            words >> jitter;
            good = bool(words) && !(words >> extra) && jitter >= 0 && jitter < 1e-12;
        } else if (kind == "case") {
            DriftCase item;
            unsigned long long seed = 0;
            words >> item.name >> item.n >> item.from >> item.to >> item.ramp >> item.hold >> seed;
            item.seed = seed;
            good = bool(words) && !(words >> extra) && item.n >= 14 && item.n <= 18 && item.ramp > 0 &&
                   item.hold >= 0 && laws.count(item.from) && laws.count(item.to);
            if (good) cases.push_back(item);
        }
        if (!good) {
            std::printf("bad line %d of %s: %s\n", number, file, line.c_str());
            return 2;
        }
    }
    if (cases.empty() || jitter < 0) {
        std::printf("%s holds no case or no jitter\n", file);
        return 2;
    }

    for (auto& item : cases) {
        Loop loop(laws[item.from], item.seed, jitter);
        loop.drift = laws[item.to];
        Sequence sequence = runSequence(loop, item.n, 12e-6, 64);
        if (sequence.lockTime < 0 || !loop.lock()) {
            std::printf("temperature %s: no lock in 12 us from reset on law %s, STATUS state %d, cal_fail %d\n",
                        item.name.c_str(), item.from.c_str(), statusState(loop.status()), loop.calFail());
            std::printf("temperature_case %s losses 1 first_loss 0 worst_error_ps 0 band_steps 0 0\n",
                        item.name.c_str());
            continue;
        }
        loop.cycles(1250);
        Code start = loop.outputs();
        int falls = loop.lockFalls;
        double firstLoss = -1, worstError = 0;
        int bandUp = 0, bandDown = 0, midUp = 0, midDown = 0;
        Code previous = start;
        std::string lossNote;
        for (long k = 1; k <= item.ramp + item.hold; k++) {
            loop.mix = double(std::min(k, item.ramp)) / item.ramp;
            loop.untilRising();
            Code now = loop.outputs();
            bandUp += now.coarse > previous.coarse;
            bandDown += now.coarse < previous.coarse;
            midUp += now.mid > previous.mid;
            midDown += now.mid < previous.mid;
            previous = now;
            if (loop.lock()) worstError = std::max(worstError, std::fabs(loop.phaseError));
            if (firstLoss < 0 && loop.lockFalls > falls) {
                firstLoss = loop.mix;
                lossNote = format(", first at %.4f of the way at PVT %d band %d mid %d fine %d, STATUS state %d, "
                                  "phase error %.1f ps",
                                  loop.mix, now.pvt, now.coarse, now.mid, now.units(), statusState(loop.status()),
                                  loop.phaseError * 1e12);
            }
        }
        Code end = loop.outputs();
        int losses = loop.lockFalls - falls;
        std::printf("temperature %s: N %d, law %s to %s over %ld cycles and %ld held, calibrated at PVT %d band %d "
                    "mid %d fine %d, lock at %.2f us; bands %d up %d down, mid steps %d up %d down; ends at PVT %d "
                    "band %d mid %d fine %d, lock %d, cal_fail %d; %d lock losses%s; worst phase error in lock %.2f ps\n",
                    item.name.c_str(), item.n, item.from.c_str(), item.to.c_str(), item.ramp, item.hold, start.pvt,
                    start.coarse, start.mid, start.units(), sequence.lockTime * 1e6, bandUp, bandDown, midUp, midDown,
                    end.pvt, end.coarse, end.mid, end.units(), loop.lock(), loop.calFail(), losses, lossNote.c_str(),
                    worstError * 1e12);
        std::printf("temperature_case %s losses %d first_loss %.6f worst_error_ps %.3f band_steps %d %d\n",
                    item.name.c_str(), losses, firstLoss, worstError * 1e12, bandUp, bandDown);
        std::fflush(stdout);
    }
    std::printf("temperature cases %zu\n", cases.size());
    std::printf("run cpu %.1f s\n", double(std::clock()) / CLOCKS_PER_SEC);
    return 0;
}

void printEnvelope() {
    for (auto& fit : fits) {
        Law law = makeLaw(fit, 1.0);
        double fine = law.tf / (nominalPeriod * nominalPeriod) * 1e-6;
        std::printf(
            "envelope fit %s: band ratio %.2f, overlap %.0f%%, band step %.0f LSB, mid step %.1f LSB; "
            "at 4 GHz band step %.2f%%, mid step %.1f MHz, fine LSB %.3f MHz\n",
            fit.name, fit.bandRatio, law.overlap() * 100, law.tc / law.tf, fit.midToFine, law.tc / nominalPeriod * 100,
            fine * fit.midToFine, fine);
    }
    Law law = makeLaw(fits[0], 1.0);
    std::printf("envelope PVT s[0..7]");
    for (double s : law.s) std::printf(" %.3f", s);
    std::printf(", %.2f:1\n", law.s[0] / law.s[7]);
    std::printf(
        "envelope corner scale %.3f to %.3f (0.72 to 1.40 with 5%% margin); noise %.0f fs rms a period where on, "
        "%.0f fs in the typical runs\n",
        scaleLow, scaleHigh, noiseJitter * 1e15, typicalJitter * 1e15);
}

}  // namespace

int main(int argc, char** argv) {
    const std::set<std::string> known = {
        "R1_bands", "S6_P4", "sequence", "R1_cal_fail", "R2_lock_hold", "R2_pattern", "R2_ndiv", "R2_ref_stop",
        "R2_real_loss", "R7_selection", "R8_code", "S2_P2_drift", "S2_band_drift", "S2_band_end", "S4_end_stop",
        "cal_fail_stop"};
    std::set<std::string> only;
    bool noiseGiven = false;
    if (argc == 3 && std::string(argv[1]) == "--temperature") return temperatureDrift(argv[2]);
    for (int k = 1; k < argc; k++) {
        std::string word = argv[k];
        if (word == "--trace") {
            tracing = true;
        } else if ((word == "--hold" || word == "--noise") && k + 1 < argc) {
            char* end = nullptr;
            double value = std::strtod(argv[++k], &end);
            if (*end != 0 || !(value >= 0) || (word == "--hold" && value <= 0)) {
                std::printf("bad value %s for %s\n", argv[k], word.c_str());
                return 2;
            }
            if (word == "--hold") {
                lockHoldTime = value * 1e-6;
            } else {
                if (!noiseGiven) lockHoldJitters.clear();
                noiseGiven = true;
                lockHoldJitters.push_back(value * 1e-15);
            }
        } else if (known.count(word)) {
            only.insert(word);
        } else {
            std::printf("unknown case %s\n", word.c_str());
            return 2;
        }
    }
    auto wanted = [&](const char* name) { return only.empty() || only.count(name) > 0; };

    printEnvelope();
    if (wanted("R1_bands") || wanted("S6_P4") || wanted("sequence"))
        boundaryCases(wanted("R1_bands"), wanted("S6_P4"), wanted("sequence"));
    if (wanted("R1_cal_fail")) calFailEdges();
    if (wanted("R2_lock_hold")) lockHold();
    if (wanted("R2_pattern")) lockPattern();
    if (wanted("R2_ndiv")) ndivChange();
    if (wanted("R2_ref_stop")) referenceStop();
    if (wanted("R2_real_loss")) realLoss();
    if (wanted("R7_selection")) selection();
    if (wanted("R8_code")) codeRegister();
    if (wanted("S2_P2_drift")) drift();
    if (wanted("S2_band_drift")) bandDrift();
    if (wanted("S2_band_end")) bandEnd();
    if (wanted("S4_end_stop")) endStop();
    if (wanted("cal_fail_stop")) calFailStop();

    std::printf("cases %d, failed %d\n", casesRun, failures);
    std::printf("run cpu %.1f s\n", double(std::clock()) / CLOCKS_PER_SEC);
    std::printf("failures = %d\n", failures);
    return 0;
}
