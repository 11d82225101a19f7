`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime PERIOD = 2000.0;
  localparam int RELEASE_EDGES = 2;
  localparam int SYNC_EDGES = 1;
  localparam int PRECHARGE_CLOCKS = 24;
  localparam int FIRST_STEP = 4;
  localparam int NEXT_STEP = 4;
  localparam int SCENARIO_CLOCKS = 64;
  localparam int CLOCK_LIMIT = 4000;
  localparam int BEFORE_RELEASE = -1;
  localparam int NEVER = -2;

  logic       clk = 1'b0;
  logic       pd;
  logic       por;
  logic       charged;
  logic       ok;
  logic       pre;
  logic       run;
  logic [7:0] en;
  logic       done;
  logic       disch;

  arosc_sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .por     (por),
    .charged (charged),
    .ok      (ok),
    .pre     (pre),
    .run     (run),
    .en      (en),
    .done    (done),
    .disch   (disch)
  );

  always #(PERIOD / 2) clk = ~clk;

  // reference model
  // time is counted in rising clock edges since the last release of pd, por and
  // ok, charged is sampled on falling edges and ends the precharge at the next
  // rising edge, and run follows en[0] at the next falling edge but drops over
  // the clk high after it
  int edges;
  int run_edge;
  bit run_seen;
  bit sampled;

  always @(posedge clk or posedge pd or posedge por or negedge ok)
    if (pd || por || !ok) begin
      edges = 0;
      run_edge = 0;
    end else begin
      edges++;
      if (run_edge == 0 && edges > RELEASE_EDGES) begin
        if (sampled || edges == RELEASE_EDGES + PRECHARGE_CLOCKS)
          run_edge = edges;
      end
    end

  always @(negedge clk or posedge pd or posedge por or negedge ok) begin
    run_seen = !(pd || por || !ok) && run_edge != 0;
    sampled = !(pd || por || !ok) && charged;
  end

  function automatic logic [11:0] expected();
    logic [7:0] enables;
    logic       released;

    released = edges >= RELEASE_EDGES;
    enables = '0;
    if (run_edge != 0) begin
      enables[0] = 1'b1;
      for (int k = 1; k < 8; k++)
        enables[k] = edges >= run_edge + FIRST_STEP + NEXT_STEP * (k - 1);
    end
    return {!(pd || por || !ok) && run_edge == 0, run_seen && !(clk && edges == run_edge + 1), enables, enables[7], pd || por};
  endfunction

  // comparison
  int    checks = 0;
  int    failures = 0;
  string scenario = "power-up";

  task automatic compare(input string where);
    logic [11:0] want;
    logic [11:0] got;

    want = expected();
    got = {pre, run, en, done, disch};
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("mismatch in %s, %s, %0t: pre run en done disch = %b %b %b %b %b, expected %b %b %b %b %b",
                 scenario, where, $time, got[11], got[10], got[9:2], got[1], got[0],
                 want[11], want[10], want[9:2], want[1], want[0]);
    end
  endtask

  always @(posedge clk) begin
    #(PERIOD / 20);
    compare("after the rising edge");
  end

  always @(negedge clk) begin
    #(PERIOD / 4);
    compare("after the falling edge");
  end

  always @(posedge pd or posedge por or negedge ok) begin
    #1;
    compare("after reset assertion");
  end

  // direct counts of the outputs, against the known durations
  int pre_clocks;
  int disch_clocks;
  int first_step_clocks;
  int soft_start_clocks;

  always @(negedge clk) begin
    #(PERIOD / 4);
    pre_clocks += pre;
    disch_clocks += disch && !pd && !por;
    first_step_clocks += run && !en[1];
    soft_start_clocks += run && !done;
  end

  task automatic clear_counts();
    pre_clocks = 0;
    disch_clocks = 0;
    first_step_clocks = 0;
    soft_start_clocks = 0;
  endtask

  task automatic expect_count(input string name, input int got, input int want);
    checks++;
    if (got != want) begin
      failures++;
      $display("mismatch in %s: %s lasted %0d clocks, expected %0d", scenario, name, got, want);
    end
  endtask

  // stimulus
  // inputs move a quarter period after the rising edge, clear of both clock edges
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic power_down(input int count);
    pd = 1'b1;
    clocks(count);
  endtask

  // release with charged rising the given number of clocks later
  task automatic precharge_case(input int delay);
    scenario = $sformatf("release, charged after %0d clocks", delay);
    charged = delay == BEFORE_RELEASE;
    power_down(3);
    clear_counts();
    pd = 1'b0;
    for (int clock = 0; clock < SCENARIO_CLOCKS; clock++) begin
      if (clock == delay)
        charged = 1'b1;
      if (clock == 2 * PRECHARGE_CLOCKS)
        charged = 1'b0;
      clocks(1);
    end

    expect_count("disch after release", disch_clocks, 0);
    expect_count("pre", pre_clocks,
                 delay == NEVER ? RELEASE_EDGES + PRECHARGE_CLOCKS :
                 delay < RELEASE_EDGES ? RELEASE_EDGES + 1 :
                 delay + 1 < RELEASE_EDGES + PRECHARGE_CLOCKS ? delay + 1 : RELEASE_EDGES + PRECHARGE_CLOCKS);
    expect_count("en[0] alone", first_step_clocks, FIRST_STEP);
    expect_count("soft start", soft_start_clocks, FIRST_STEP + 6 * NEXT_STEP);
  endtask

  int delay_list[] = '{BEFORE_RELEASE, 0, 1, 2, 3, 7, 12, 20, 21, 22, 23, 24, 25, 30, NEVER};

  initial begin
    pd = 1'b1;
    por = 1'b1;
    ok = 1'b1;
    charged = 1'b0;
    clocks(2);
    por = 1'b0;

    foreach (delay_list[index])
      precharge_case(delay_list[index]);

    scenario = "pd during soft start, warm restart";
    power_down(2);
    charged = 1'b1;
    pd = 1'b0;
    clocks(RELEASE_EDGES + SYNC_EDGES + FIRST_STEP + 2 * NEXT_STEP + 1);
    power_down(3);
    pd = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "pd during precharge";
    charged = 1'b0;
    power_down(2);
    pd = 1'b0;
    clocks(10);
    power_down(1);
    pd = 1'b0;
    clocks(6);
    charged = 1'b1;
    clocks(SCENARIO_CLOCKS);

    scenario = "pd between two edges during soft start";
    power_down(2);
    pd = 1'b0;
    clocks(20);
    pd = 1'b1;
    #(PERIOD / 8);
    pd = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "pd during the release";
    power_down(2);
    pd = 1'b0;
    clocks(1);
    power_down(1);
    pd = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "pd after done";
    pd = 1'b1;
    charged = 1'b0;
    clocks(1);
    pd = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "por pulse during soft start";
    charged = 1'b1;
    clocks(1);
    power_down(2);
    pd = 1'b0;
    clocks(12);
    por = 1'b1;
    clocks(1);
    por = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "short por pulse during precharge";
    charged = 1'b0;
    power_down(2);
    pd = 1'b0;
    clocks(7);
    por = 1'b1;
    #(PERIOD / 20);
    por = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "por held after pd release";
    charged = 1'b1;
    por = 1'b1;
    power_down(2);
    pd = 1'b0;
    clocks(5);
    por = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "por after done";
    por = 1'b1;
    clocks(3);
    por = 1'b0;
    clocks(SCENARIO_CLOCKS);

    // a pulse between two edges is never sampled, so precharge runs to its limit
    scenario = "charged glitch between edges";
    charged = 1'b0;
    power_down(2);
    pd = 1'b0;
    clocks(5);
    charged = 1'b1;
    #(PERIOD / 10);
    charged = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "charged glitch across one edge";
    power_down(2);
    pd = 1'b0;
    clocks(6);
    @(negedge clk);
    #(PERIOD * 0.4);
    charged = 1'b1;
    @(posedge clk);
    #(PERIOD / 10);
    charged = 1'b0;
    clocks(SCENARIO_CLOCKS);

    scenario = "charged toggling each clock";
    power_down(2);
    pd = 1'b0;
    clocks(3);
    for (int clock = 0; clock < 8; clock++) begin
      charged = clock[0];
      clocks(1);
    end
    clocks(SCENARIO_CLOCKS);

    scenario = "charged glitch low during soft start";
    charged = 1'b1;
    power_down(2);
    pd = 1'b0;
    clocks(10);
    charged = 1'b0;
    clocks(1);
    charged = 1'b1;
    clocks(SCENARIO_CLOCKS);

    // a vdd18 sag: ok falls between edges, every output but disch falls at once,
    // and the restart runs through release, precharge and soft start again
    scenario = "ok low after done";
    charged = 1'b1;
    power_down(2);
    pd = 1'b0;
    clocks(SCENARIO_CLOCKS);
    clear_counts();
    ok = 1'b0;
    clocks(3);
    ok = 1'b1;
    clocks(SCENARIO_CLOCKS);
    expect_count("pre after ok", pre_clocks, RELEASE_EDGES + 1);
    expect_count("soft start after ok", soft_start_clocks, FIRST_STEP + 6 * NEXT_STEP);

    scenario = "ok low during soft start";
    clocks(1);
    power_down(2);
    pd = 1'b0;
    clocks(12);
    ok = 1'b0;
    clocks(1);
    ok = 1'b1;
    clocks(SCENARIO_CLOCKS);

    scenario = "ok low during precharge";
    charged = 1'b0;
    power_down(2);
    pd = 1'b0;
    clocks(6);
    ok = 1'b0;
    clocks(2);
    ok = 1'b1;
    clocks(4);
    charged = 1'b1;
    clocks(SCENARIO_CLOCKS);

    scenario = "short ok pulse between edges";
    ok = 1'b0;
    #(PERIOD / 20);
    ok = 1'b1;
    clocks(SCENARIO_CLOCKS);

    scenario = "ok low through a power-down";
    ok = 1'b0;
    power_down(2);
    pd = 1'b0;
    clocks(5);
    ok = 1'b1;
    clocks(SCENARIO_CLOCKS);

    scenario = "ok low at the falling edge after en[0]";
    power_down(2);
    pd = 1'b0;
    repeat (RELEASE_EDGES + SYNC_EDGES) @(posedge clk);
    @(negedge clk);
    ok = 1'b0;
    clocks(2);
    ok = 1'b1;
    clocks(SCENARIO_CLOCKS);

    $display("sequencer_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    repeat (CLOCK_LIMIT) @(posedge clk);
    $fatal(1, "sequencer_tb: no result after %0d clocks", CLOCK_LIMIT);
  end

endmodule
