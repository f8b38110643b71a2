# ------------------------------------------------------------------------------
# io.tcl : pin sides of dll_logic
# ------------------------------------------------------------------------------

# codes and upd face the code registers
set_io_pin_constraint -region top:* -pin_names {c[*] f[*] upd}

# APB bus
set_io_pin_constraint -region left:* \
    -pin_names {pclk presetn psel penable pwrite paddr[*] pwdata[*] prdata[*] pready pslverr}

# loop inputs and monitors
set_io_pin_constraint -region bottom:* \
    -pin_names {clk_ctrl rst_n early q[*] preset_high tdc_en line_en}
