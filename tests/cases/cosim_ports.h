// Port block in the form Verilator writes into the model class header
class Vlng {
  public:
    // PORTS
    VL_OUT16(&ctrl_out,12,0);
    VL_IN(&pins_in,22,0);
    VL_OUT(&fine_out,30,0);
    VL_OUT(&mon_out,19,0);
};
