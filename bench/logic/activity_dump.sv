// Activity window dump

// A second top level beside pll_logic. The testbench raises window to start the VCD and
// lowers it to close the window with a full dump of every value at that time, which gives
// the file its end time. Icarus takes one dump file a run, so each window is a run of its own.
module activity_dump;
    logic window = 1'b0;
    string path;

    initial begin
        if (!$value$plusargs("activity_vcd=%s", path))
            path = "activity.vcd";
        @(posedge window);
        $dumpfile(path);
        $dumpvars(0, pll_logic);
        @(negedge window);
        $dumpall;
        $dumpflush;
    end
endmodule
