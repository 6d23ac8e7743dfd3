#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"
#include "verilated.h"

#include <cstdint>

namespace {

enum Edge { REF_RISE, REF_FALL, FB_RISE, FB_FALL, ADC_RISE, ADC_FALL };

enum Input { IN_RST_N, IN_EARLY, IN_WRITE, IN_ADDR, IN_WDATA, INPUT_COUNT };

enum Output {
    OUT_COARSE, OUT_FINE, OUT_FRAC, OUT_PROP, OUT_LOCK, OUT_CAL_FAIL, OUT_ENABLE, OUT_RDATA,
    OUT_STATE, OUT_FILTER_RUN, OUT_NARROW, OUT_GEAR, OUT_WINDOW_OPENED, OUT_KP_WIDE, OUT_KI_WIDE,
    OUT_KP_NARROW, OUT_KI_NARROW, OUT_REF_LOST, OUT_ADC_RATIO, OUT_ADC_LOADS, OUT_ADC_BAD_CHANGES,
    OUT_TRIM_DONE, OUT_RESTARTS, OUT_CORRELATION, OUT_WINDOW_COUNT, OUT_TRIM_SUM, OUT_TAIL_BYPASS,
    OUT_COUNT
};

struct Model {
    VerilatedContext context;
    Vpll_ctrl* top;
    int adc_loads;
    int adc_bad_changes;
    int window_opened;
    Model() : top(new Vpll_ctrl{&context}), adc_loads(0), adc_bad_changes(0), window_opened(0) {}
    ~Model() { top->final(); delete top; }
};

int ones(uint64_t word) {
    int count = 0;
    for (; word; word &= word - 1) count++;
    return count;
}

int prop_units(const Vpll_ctrl* top) {
    int count = 0;
    for (int k = 0; k < 3; k++) count += ones(top->prop[k]);
    return count;
}

void read_outputs(Model* model, int32_t* out) {
    Vpll_ctrl* top = model->top;
    auto* root = top->rootp;
    out[OUT_COARSE] = top->coarse;
    out[OUT_FINE] = ones(top->fine_therm) * 64 + top->fine_bin;
    out[OUT_FRAC] = ones(top->frac);
    out[OUT_PROP] = prop_units(top);
    out[OUT_LOCK] = top->lock;
    out[OUT_CAL_FAIL] = top->cal_fail;
    out[OUT_ENABLE] = top->bias_en | (top->dco_en << 1) | (top->div_en << 2);
    out[OUT_RDATA] = static_cast<int32_t>(top->reg_rdata);
    out[OUT_STATE] = root->pll_ctrl__DOT__state;
    out[OUT_FILTER_RUN] = root->pll_ctrl__DOT__filter_run;
    out[OUT_NARROW] = root->pll_ctrl__DOT__narrow;
    out[OUT_GEAR] = root->pll_ctrl__DOT__filter__DOT__gear;
    out[OUT_WINDOW_OPENED] = model->window_opened;
    out[OUT_KP_WIDE] = root->pll_ctrl__DOT__kp_wide;
    out[OUT_KI_WIDE] = root->pll_ctrl__DOT__ki_wide;
    out[OUT_KP_NARROW] = root->pll_ctrl__DOT__kp_narrow;
    out[OUT_KI_NARROW] = root->pll_ctrl__DOT__ki_narrow;
    out[OUT_REF_LOST] = root->pll_ctrl__DOT__ref_lost;
    out[OUT_ADC_RATIO] = top->adc_ratio;
    out[OUT_ADC_LOADS] = model->adc_loads;
    out[OUT_ADC_BAD_CHANGES] = model->adc_bad_changes;
    out[OUT_TRIM_DONE] = root->pll_ctrl__DOT__trim_done;
    out[OUT_RESTARTS] = root->pll_ctrl__DOT__restarts;
    int correlation = root->pll_ctrl__DOT__trim_correlation & 0x7fff;
    out[OUT_CORRELATION] = correlation >= 0x4000 ? correlation - 0x8000 : correlation;
    out[OUT_WINDOW_COUNT] = root->pll_ctrl__DOT__window_count;
    int sum = root->pll_ctrl__DOT__sequencer__DOT__correlation_sum & 0x3ffff;
    out[OUT_TRIM_SUM] = sum >= 0x20000 ? sum - 0x40000 : sum;
    out[OUT_TAIL_BYPASS] = top->tail_bypass;
}

}  // namespace

extern "C" {

int pll_cycle_inputs() { return INPUT_COUNT; }
int pll_cycle_outputs() { return OUT_COUNT; }

void* pll_cycle_new() {
    Model* model = new Model;
    Vpll_ctrl* top = model->top;
    top->ref_clk = 0;
    top->fb_clk = 0;
    top->adc_clk = 0;
    top->early = 0;
    top->reg_write = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;

    // Verilator's flops start at zero and an asynchronous reset acts only on an edge, so the
    // reset synchronisers are first clocked high and then every reset falls together.
    top->rst_n = 1;
    for (int k = 0; k < 3; k++) {
        top->ref_clk = top->fb_clk = top->adc_clk = 1;
        top->eval();
        top->ref_clk = top->fb_clk = top->adc_clk = 0;
        top->eval();
    }
    top->rst_n = 0;
    top->eval();
    return model;
}

void pll_cycle_free(void* handle) { delete static_cast<Model*>(handle); }

// inputs change just before the reference edge; a low rst_n acts at once
void pll_cycle_reference(void* handle, const int32_t* in, int ref_edge, int32_t* out) {
    Model* model = static_cast<Model*>(handle);
    Vpll_ctrl* top = model->top;
    top->rst_n = in[IN_RST_N] != 0;
    top->early = in[IN_EARLY] != 0;
    top->reg_write = in[IN_WRITE] != 0;
    top->reg_addr = in[IN_ADDR] & 0x1f;
    top->reg_wdata = static_cast<uint32_t>(in[IN_WDATA]);
    top->eval();
    model->window_opened = 0;
    if (ref_edge) {
        model->window_opened = top->rootp->pll_ctrl__DOT__window_start;
        top->ref_clk = 1;
        top->eval();
    }
    read_outputs(model, out);
}

// edges between two reference edges, in time order
void pll_cycle_edges(void* handle, const int32_t* edges, int count, int32_t* out) {
    Model* model = static_cast<Model*>(handle);
    Vpll_ctrl* top = model->top;
    for (int k = 0; k < count; k++) {
        switch (edges[k]) {
        case REF_RISE: top->ref_clk = 1; break;
        case REF_FALL: top->ref_clk = 0; break;
        case FB_RISE: top->fb_clk = 1; break;
        case FB_FALL: top->fb_clk = 0; break;
        case ADC_RISE: top->adc_clk = 1; break;
        case ADC_FALL: top->adc_clk = 0; break;
        default: break;
        }
        uint8_t ratio_before = top->adc_ratio;
        top->eval();
        if (edges[k] == ADC_RISE) {
            if (top->adc_load) model->adc_loads++;
            if (top->adc_ratio != ratio_before && !top->adc_load) model->adc_bad_changes++;
        }
    }
    read_outputs(model, out);
}

}
