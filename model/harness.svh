// harness: the model's pins and its 20 MHz clock
logic       clk = 1'b0, rst_n = 1'b0, cal = 1'b0, test_en = 1'b0, bw2 = 1'b0;
logic [4:0] force_code = 5'd0, trim, sensed;
logic       done;
real        inp = 0.9, inn = 0.9, outp, outn, f_edge;

colter_ladder_model dut (.*);

always #25 clk = ~clk;
