// Copies and voters of the RTL, as the testbenches reach them.
wire [5:0] seen0 = dut.stored0;
wire [5:0] seen1 = dut.stored1;
wire [5:0] seen2 = dut.stored2;

task automatic force_copy(input int k);
  case (k)
    0: force dut.copy0.state = upset_value;
    1: force dut.copy1.state = upset_value;
    default: force dut.copy2.state = upset_value;
  endcase
endtask

task automatic release_copy(input int k);
  case (k)
    0: release dut.copy0.state;
    1: release dut.copy1.state;
    default: release dut.copy2.state;
  endcase
endtask

task automatic force_voter(input int k);
  case (k)
    0: force dut.copy0.voter.y = forced_vote;
    1: force dut.copy1.voter.y = forced_vote;
    2: force dut.copy2.voter.y = forced_vote;
    default: force dut.pin_voter.y = forced_vote;
  endcase
endtask

task automatic release_voter(input int k);
  case (k)
    0: release dut.copy0.voter.y;
    1: release dut.copy1.voter.y;
    2: release dut.copy2.voter.y;
    default: release dut.pin_voter.y;
  endcase
endtask
