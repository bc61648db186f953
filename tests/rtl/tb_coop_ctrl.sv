// Self-checking testbench of coop_ctrl with a behavioural array.
`timescale 1ns/1ps

module tb_coop_ctrl;

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic        write_enable = 1'b0;
  logic [3:0]  write_address = '0;
  logic [15:0] write_data = '0;
  logic        read_enable = 1'b0;
  logic [3:0]  read_address = '0;
  logic        refresh_enable = 1'b0;
  logic        refresh_track = 1'b0;
  logic [15:0] refresh_interval = 16'd64;
  logic [15:0] sense_data = '0;
  logic [15:0] read_data;
  logic        busy;
  logic [17:0] write_row;
  logic [17:0] read_row;
  logic        read_go;
  logic [15:0] wbl_data;

  coop_ctrl dut (.*);

  always #10 clk = ~clk;

  // bookkeeping
  int    passed = 0;
  int    failed = 0;
  int    errors = 0;
  string test_name = "";

  task automatic fail(input string what);
    errors++;
    if (errors <= 10)
      $display("FAIL %s at %0.1f ns: %s", test_name, $realtime, what);
  endtask

  task automatic begin_test(input string name);
    test_name = name;
    errors = 0;
  endtask

  task automatic end_test();
    if (errors == 0) begin
      passed++;
      $display("PASS %s", test_name);
    end else begin
      failed++;
      $display("FAIL %s with %0d errors", test_name, errors);
    end
  endtask

  // A reduction XOR stands in for $isunknown, which Icarus misjudges on some
  // concatenations.
  function automatic bit outputs_unknown();
    outputs_unknown = (^{read_data, busy, write_row, read_row, read_go, wbl_data}) === 1'bx;
  endfunction

  function automatic int row_of(input logic [17:0] select);
    row_of = -1;
    for (int row = 0; row < 18; row++)
      if (select[row])
        row_of = row;
  endfunction

  // array model
  // A row that is read and written in the same cycle gives an unknown word,
  // so only the bypass can return it correctly.
  logic [15:0] cells [16];
  logic [15:0] expected_mem [16];

  initial
    for (int row = 0; row < 16; row++) begin
      cells[row] = '0;
      expected_mem[row] = '0;
    end

  for (genvar row = 0; row < 16; row++) begin : cell_writes
    always @(negedge write_row[row])
      cells[row] = wbl_data;
  end

  always @(posedge read_go) begin
    #4;
    if ($countones(read_row) != 1)
      sense_data = 'x;
    else if ((read_row & write_row) != 0)
      sense_data = 'x;
    else
      sense_data = cells[row_of(read_row)];
  end

  // hazard monitors
  realtime last_rise = -1.0;
  realtime last_enable_change = -2.0;

  always @(posedge clk) begin
    last_rise = $realtime;
    if (last_enable_change == $realtime)
      fail("gate enable changed at the rising edge");
  end

  always @(dut.write_select or dut.read_select or dut.go_select) begin
    last_enable_change = $realtime;
    if (last_rise == $realtime)
      fail("gate enable changed at the rising edge");
  end

  always @(wbl_data)
    if (write_row != 0 && $realtime != last_rise)
      fail("wbl_data moved under an open write gate");

  always @(negedge clk) begin
    #0.5;
    if (write_row != 0 || read_row != 0 || read_go)
      fail("select high in the low half");
  end

  // walker reference
  int          reference_phase;
  int          reference_owed;
  logic [3:0]  reference_pointer;
  bit          reference_pending;
  logic [3:0]  reference_pending_row;
  logic [15:0] reference_pending_word;
  int          cycle_count = 0;
  int          fetch_count;
  int          restore_count;
  int          cancel_count;
  int          last_fetch [16];
  bit          check_period = 1'b0;

  function automatic int effective_interval();
    effective_interval = refresh_interval < 32 ? 32 : refresh_interval;
  endfunction

  task automatic clear_reference();
    reference_phase = 0;
    reference_owed = 0;
    reference_pointer = '0;
    reference_pending = 1'b0;
    fetch_count = 0;
    restore_count = 0;
    cancel_count = 0;
    for (int row = 0; row < 16; row++)
      last_fetch[row] = -1;
  endtask

  // Whether the walker reads a row in the next cycle, given the host's plan.
  function automatic bit fetch_expected(input bit host_read, input bit host_write);
    fetch_expected = refresh_enable && reference_owed > 0 && !host_read
                     && !(reference_pending && host_write);
  endfunction

  // Sampled just after each rising edge, before the host pins move.
  task automatic observe();
    bit fetch;
    bit restore;
    bit expect_fetch;
    bit expect_restore;
    bit cancel;
    int row;

    cycle_count++;
    if (!reset_n) begin
      clear_reference();
      return;
    end

    if (outputs_unknown())
      fail("unknown output");

    fetch = 1'b0;
    row = row_of(read_row);
    if (read_enable) begin
      if (read_row != 16'b1 << read_address || !read_go)
        fail($sformatf("host read of row %0d selects %h go %b", read_address, read_row, read_go));
    end else if (read_go) begin
      if ($countones(read_row) != 1)
        fail($sformatf("refresh read selects %h", read_row));
      fetch = 1'b1;
    end else if (read_row != 0) begin
      fail("read row without read_go");
    end

    expect_fetch = fetch_expected(read_enable, write_enable);
    if (fetch != expect_fetch)
      fail($sformatf("refresh read %b, expected %b (owed %0d)", fetch, expect_fetch, reference_owed));
    if (fetch) begin
      if (row != reference_pointer)
        fail($sformatf("refresh read of row %0d, expected row %0d", row, reference_pointer));
      if (check_period && last_fetch[row] >= 0 && cycle_count - last_fetch[row] != effective_interval())
        fail($sformatf("row %0d refreshed after %0d cycles", row, cycle_count - last_fetch[row]));
      last_fetch[row] = cycle_count;
      fetch_count++;
    end

    restore = 1'b0;
    if (write_enable) begin
      if (write_row != 16'b1 << write_address)
        fail($sformatf("host write of row %0d selects %h", write_address, write_row));
    end else if (write_row != 0) begin
      restore = 1'b1;
    end

    expect_restore = reference_pending && !write_enable;
    if (restore != expect_restore)
      fail($sformatf("write back %b, expected %b", restore, expect_restore));
    if (restore && expect_restore) begin
      if (write_row != 16'b1 << reference_pending_row)
        fail($sformatf("write back selects %h, expected row %0d", write_row, reference_pending_row));
      if (wbl_data !== reference_pending_word)
        fail($sformatf("write back word %h, expected %h", wbl_data, reference_pending_word));
      restore_count++;
    end
    if (write_enable && wbl_data !== write_data)
      fail($sformatf("wbl_data %h, host writes %h", wbl_data, write_data));
    if (!write_enable && !restore && wbl_data !== 16'hffff)
      fail($sformatf("wbl_data %h without a write", wbl_data));

    if (busy !== (expect_fetch || reference_pending))
      fail($sformatf("busy %b, expected %b", busy, expect_fetch || reference_pending));

    cancel = reference_pending && write_enable && write_address == reference_pending_row;
    if (cancel)
      cancel_count++;
    if (expect_restore || cancel)
      reference_pending = 1'b0;
    if (expect_fetch && write_enable && write_address == reference_pointer)
      cancel_count++;
    else if (expect_fetch) begin
      reference_pending = 1'b1;
      reference_pending_row = reference_pointer;
      reference_pending_word = expected_mem[reference_pointer];
    end

    if (!refresh_enable) begin
      reference_phase = 0;
      reference_owed = 0;
    end else begin
      reference_phase += 16;
      if (reference_phase >= effective_interval()) begin
        reference_phase -= effective_interval();
        reference_owed = reference_owed == 31 && !expect_fetch ? 31 : reference_owed + 1;
      end
      if (expect_fetch)
        reference_owed--;
    end
    if (expect_fetch)
      reference_pointer++;
  endtask

  always @(posedge clk) begin
    #0.5;
    observe();
  end

  // host
  bit          read_pending = 1'b0;
  logic [15:0] read_expected;
  bit          next_read_pending;
  logic [15:0] next_read_expected;

  // Called 1 ns after a rising edge. Applies the host pins for the coming
  // cycle, lets it start, and checks the word of the read issued in the
  // cycle before it.
  task automatic cycle(input bit write, input logic [3:0] write_to, input logic [15:0] word,
                       input bit read, input logic [3:0] read_from);
    next_read_pending = read;
    next_read_expected = write && write_to == read_from ? word : expected_mem[read_from];
    if (write)
      expected_mem[write_to] = word;
    write_enable = write;
    write_address = write_to;
    write_data = word;
    read_enable = read;
    read_address = read_from;

    @(posedge clk);
    #1;
    if (read_pending && read_data !== read_expected)
      fail($sformatf("read_data %h, expected %h", read_data, read_expected));
    read_pending = next_read_pending;
    read_expected = next_read_expected;
  endtask

  task automatic idle(input int cycles);
    for (int step = 0; step < cycles; step++)
      cycle(0, 0, 0, 0, 0);
  endtask

  task automatic write_word(input logic [3:0] row, input logic [15:0] word);
    cycle(1, row, word, 0, 0);
  endtask

  task automatic read_word(input logic [3:0] row);
    cycle(0, 0, 0, 1, row);
  endtask

  task automatic reset_controller(input bit enable, input logic [15:0] interval);
    reset_n = 1'b0;
    write_enable = 1'b0;
    read_enable = 1'b0;
    read_pending = 1'b0;
    refresh_enable = enable;
    refresh_interval = interval;
    repeat (2) @(posedge clk);
    #1;
    reset_n = 1'b1;
  endtask

  task automatic check_array();
    for (int row = 0; row < 16; row++)
      if (cells[row] !== expected_mem[row])
        fail($sformatf("row %0d holds %h, expected %h", row, cells[row], expected_mem[row]));
  endtask

  task automatic load_rows(input logic [15:0] seed);
    for (int row = 0; row < 16; row++)
      write_word(row, seed ^ (16'h1111 * row) ^ {row[3:0], 12'h5a3});
  endtask

  // Idles until the walker reads a row in the coming cycle, given the host's
  // plan for it, with no word in flight.
  task automatic wait_for_fetch(input bit host_write);
    int guard;
    guard = 0;
    while (!(fetch_expected(0, host_write) && !reference_pending) && guard < 200) begin
      idle(1);
      guard++;
    end
    if (guard == 200)
      fail("walker never became ready");
  endtask

  // tests
  int          owed_at_stop;
  int          fetches_before;
  int          restores_before;
  int          cancels_before;
  logic [3:0]  target;
  logic [15:0] word;
  logic [15:0] interval;

  initial begin
    clear_reference();

    begin_test("reset leaves no unknown output");
    repeat (2) @(posedge clk);
    #1;
    if (outputs_unknown())
      fail("unknown output after reset");
    if (wbl_data !== 16'hffff || write_row != 0 || read_row != 0 || read_go || busy)
      fail("outputs not at their reset levels");
    reset_n = 1'b1;
    idle(4);
    end_test();

    begin_test("host write and read");
    reset_controller(0, 64);
    load_rows(16'h0f0f);
    for (int row = 0; row < 16; row++)
      read_word(row);
    for (int row = 0; row < 16; row++)
      cycle(1, row, ~expected_mem[row], 1, (row + 15) % 16);
    read_word(15);
    idle(2);
    check_array();
    end_test();

    begin_test("same-row bypass");
    reset_controller(0, 64);
    write_word(3, 16'h1234);
    cycle(1, 3, 16'hbeef, 1, 3);
    read_word(3);
    cycle(1, 9, 16'h0001, 1, 9);
    cycle(1, 9, 16'h8000, 1, 9);
    read_word(9);
    idle(2);
    reset_controller(1, 32);
    load_rows(16'h6c6c);
    wait_for_fetch(0);
    idle(1);
    target = reference_pending_row;
    restores_before = restore_count;
    read_word(target);
    idle(2);
    if (restore_count == restores_before)
      fail("no write back beside the read");
    check_array();
    end_test();

    begin_test("refresh walker period");
    for (int pass = 0; pass < 5; pass++) begin
      case (pass)
        0: interval = 64;
        1: interval = 250;
        2: interval = 33;
        3: interval = 20;
        default: interval = 0;
      endcase
      reset_controller(1, interval);
      check_period = 1'b1;
      idle(2 * effective_interval() + 3);
      check_period = 1'b0;
      if (fetch_count != (2 * effective_interval() + 2) * 16 / effective_interval())
        fail($sformatf("interval %0d: %0d refresh reads", interval, fetch_count));
      for (int row = 0; row < 16; row++)
        if (last_fetch[row] < 0)
          fail($sformatf("interval %0d: row %0d never refreshed", interval, row));
    end
    end_test();

    begin_test("refresh yields to the read port");
    reset_controller(1, 64);
    load_rows(16'h3c3c);
    fetches_before = fetch_count;
    for (int step = 0; step < 48; step++)
      read_word(step % 16);
    if (fetch_count != fetches_before)
      fail("refresh read during host reads");
    owed_at_stop = reference_owed;
    if (owed_at_stop < 10)
      fail($sformatf("only %0d requests waiting", owed_at_stop));
    fetches_before = fetch_count;
    idle(owed_at_stop);
    if (fetch_count - fetches_before != owed_at_stop)
      fail($sformatf("%0d waiting requests, %0d served back to back",
                     owed_at_stop, fetch_count - fetches_before));
    idle(4);
    check_array();
    end_test();

    begin_test("refresh yields to the write port");
    reset_controller(1, 64);
    load_rows(16'hc3c3);
    wait_for_fetch(0);
    idle(1);
    fetches_before = fetch_count;
    restores_before = restore_count;
    target = reference_pending_row;
    for (int step = 0; step < 24; step++)
      write_word((target + 1 + step % 15) % 16, expected_mem[(target + 1 + step % 15) % 16]);
    if (fetch_count != fetches_before || restore_count != restores_before)
      fail("refresh went on during host writes");
    if (!reference_pending || reference_owed < 5)
      fail("write back not waiting");
    idle(12);
    if (restore_count == restores_before)
      fail("waiting word never written back");
    check_array();
    end_test();

    begin_test("host write cancels the write back");
    reset_controller(1, 32);
    load_rows(16'h9669);

    // in the refresh read cycle
    wait_for_fetch(1);
    target = reference_pointer;
    cancels_before = cancel_count;
    restores_before = restore_count;
    write_word(target, 16'h0bad);
    idle(1);
    if (cancel_count != cancels_before + 1 || restore_count != restores_before)
      fail("write back after a write in the read cycle");

    // while the word waits
    wait_for_fetch(1);
    target = reference_pointer;
    cancels_before = cancel_count;
    write_word((target + 5) % 16, 16'h4321);
    write_word((target + 6) % 16, 16'h8765);
    write_word(target, 16'h0dad);
    if (cancel_count != cancels_before + 1 || reference_pending)
      fail("write back after a write while waiting");

    // in the write-back cycle
    wait_for_fetch(0);
    target = reference_pointer;
    idle(1);
    cancels_before = cancel_count;
    write_word(target, 16'h0f00);
    idle(3);
    if (cancel_count != cancels_before + 1)
      fail("write back after a write in its own cycle");
    check_array();
    end_test();

    begin_test("busy");
    reset_controller(1, 64);
    load_rows(16'h0ff0);
    idle(8);
    if (fetch_count == 0 || restore_count == 0)
      fail("no refresh seen");
    reset_controller(0, 64);
    idle(3);
    if (busy)
      fail("busy with refresh off");
    end_test();

    begin_test("reset during a write back");
    reset_controller(1, 32);
    load_rows(16'h2468);
    wait_for_fetch(0);
    idle(1);
    target = reference_pending_row;
    word = reference_pending_word;
    @(posedge clk);
    #3;
    reset_n = 1'b0;
    #0.1;
    if (write_row != 16'b1 << target || wbl_data !== word)
      fail("write back not in progress");
    #6.8;
    if (write_row != 16'b1 << target || wbl_data !== word)
      fail("write back cut short by reset");
    @(posedge clk);
    #0.1;
    if (wbl_data !== 16'hffff || write_row != 0 || read_row != 0 || read_go || busy)
      fail("outputs not cleared after the edge");
    if (cells[target] !== word)
      fail("row lost its word");
    #0.9;
    idle(2);
    reset_n = 1'b1;
    write_word(7, 16'h7007);
    #2;
    reset_n = 1'b0;
    #6.9;
    if (write_row != 16'b1 << 7 || wbl_data !== 16'h7007)
      fail("host write cut short by reset");
    idle(2);
    if (cells[7] !== 16'h7007)
      fail("host write lost");
    reset_n = 1'b1;
    idle(2);
    check_array();
    end_test();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1);
    $finish(0);
  end

endmodule
