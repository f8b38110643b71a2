// Port block in the form Verilator writes into the model class header
class alignas(VL_CACHE_LINE_BYTES) Vlng VL_NOT_FINAL : public VerilatedModel {
  public:
    // PORTS
    VL_IN16(&wdata_low_in,15,0);
    VL_IN16(&wdata_high_in,15,0);
    VL_IN16(&test_in,8,0);
    VL_OUT16(&ctrl_out,12,0);
    VL_OUT16(&rdata_high_out,15,0);
    VL_IN(&pins_in,25,0);
    VL_OUT(&fine_out,30,0);
    VL_OUT(&mon_out,28,0);
    VL_OUT(&apb_out,17,0);
    VL_UNCOPYABLE(Vlng);
};
