// -----------------------------------------------------------------------------
// logic_dump.sv : VCD of dll_logic from the first rise of LOCK
// -----------------------------------------------------------------------------

module logic_dump;

    string path;

    initial begin
        if ($value$plusargs("vcd=%s", path)) begin
            wait (dll_logic.lock === 1'b1);
            $dumpfile(path);
            $dumpvars(0, dll_logic);
        end
    end

endmodule
