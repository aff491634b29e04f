// aitsinc real-number model

`timescale 1ps / 1fs

module aitsinc_model #(
    // Input and transconductor
    parameter real GM         = 0.7e-3,  // differential transconductance, input divider included (S)
    parameter real F_HIGHPASS = 0.0,     // AC-coupling corner (Hz); 0 leaves it out
    parameter real R_OUT      = 0.0,     // low-frequency output resistance per side (ohm); 0 is no leak

    // Capacitances per side
    parameter real C_BANK     = 2e-12,   // one bank
    parameter real C_NODE     = 0.0,     // gm output node with every bank switch open
    parameter real C_REFRESH  = 0.0,     // CMFB refresh set that joins the node at every integrate edge
    parameter real C_BUS      = 0.0,     // share bus with every share switch open
    parameter real C_ADC      = 1e-12,   // ADC sampling capacitor

    // Parasitic coupling to the gm output of the same side, per side
    parameter real C_COUPLE_BANK = 0.0,  // each bank's top plate, felt while its integrate switch is open
    parameter real C_COUPLE_BUS  = 0.0,  // share bus

    // Integrate switch, which sets how much charge adjacent banks trade while both are on
    parameter real R_SWITCH   = 0.0,     // ohm; 0 shares their charge at once

    // What a reset and the ADC clear leave of the voltage before them
    parameter real RESET_RESIDUE = 0.0,
    parameter real CLEAR_RESIDUE = 0.0,

    // Switch timing after the clock edge (s)
    parameter real T_SWITCH   = 0.0,
    parameter real OVERLAP    = 0.0,     // window overlap at the six boundaries inside a group
    parameter real OVERLAP_AB = 0.0,     // bank 3 to bank 4
    parameter real OVERLAP_BA = 0.0,     // bank 7 to bank 0
    parameter real EVEN_END   = 0.0      // later arrival of the edge that ends an even window (s)
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,                    // differential input (V)
    output real  vout,                   // differential ADC sample (V)
    output logic adc_sample,
    output logic adc_clear
);

    localparam real PI = 3.14159265358979;
    localparam real SUBSTEP = 2e-12;     // time step while two banks are on the gm output
    localparam int BUS = 8;              // banks are 0 to 7
    localparam int ADC = 9;
    localparam int NODES = 10;

    // Phases from the sequencer. The drivers open window k where its select meets cmfb_1, or
    // its inverse for odd windows.
    logic [7:0] select, integrate;
    logic share_a, share_b, reset_a, reset_b, sample, clear, cmfb_1, cmfb_2;

    sequencer phases (
        .clk(clk), .rst_n(rst_n), .integrate(select),
        .share_a(share_a), .share_b(share_b), .reset_a(reset_a), .reset_b(reset_b),
        .adc_sample(sample), .adc_clear(clear), .cmfb_1(cmfb_1), .cmfb_2(cmfb_2)
    );

    always_comb
        for (int bank = 0; bank < 8; bank++)
            integrate[bank] = select[bank] && (bank % 2 != 0 ? !cmfb_1 : cmfb_1);

    // Switch gates after the drivers: every switch closes T_SWITCH after its edge, and an
    // integrate switch opens later by the overlap of its boundary. The boundaries that end an
    // even window, on the fall of cmfb_1, come EVEN_END later than the others.
    logic [7:0] int_on;
    logic share_a_on, share_b_on, reset_a_on, reset_b_on, sample_on, clear_on;

    function automatic real overlap(input int bank);
        if (bank == 3) return OVERLAP_AB;
        if (bank == 7) return OVERLAP_BA;
        return OVERLAP;
    endfunction

    for (genvar bank = 0; bank < 8; bank++) begin : window
        always @(integrate[bank])
            int_on[bank] <= #((T_SWITCH + (integrate[bank] ? 0.0 : overlap(bank))
                               + ((bank % 2 == 1) == integrate[bank] ? EVEN_END : 0.0)) * 1e12) integrate[bank];
    end

    always @(share_a) share_a_on <= #(T_SWITCH * 1e12) share_a;
    always @(share_b) share_b_on <= #(T_SWITCH * 1e12) share_b;
    always @(reset_a) reset_a_on <= #(T_SWITCH * 1e12) reset_a;
    always @(reset_b) reset_b_on <= #(T_SWITCH * 1e12) reset_b;
    always @(sample)  sample_on  <= #(T_SWITCH * 1e12) sample;
    always @(clear)   clear_on   <= #(T_SWITCH * 1e12) clear;

    assign adc_sample = sample_on;
    assign adc_clear = clear_on;

    // Voltages of the gm output, the banks, the share bus and the ADC capacitor; the banks, bus
    // and ADC form clusters through the share and sample switches
    real node;                           // gm output, refresh set included
    real voltage [NODES];
    real capacitance [NODES];
    real coupling [NODES];               // to the gm output
    real follow [NODES];                 // share of a gm output step that each node takes
    real held [NODES];                   // value as a reset or clear began
    int cluster [NODES];
    logic grounded [NODES];
    logic [7:0] on_node;                 // banks on the gm output
    real gate;                           // input after the AC coupling
    real vin_last;
    realtime t_last, t_input;

    localparam real C_OUTPUT = C_NODE + C_REFRESH;

    initial begin
        for (int index = 0; index < NODES; index++) begin
            voltage[index] = 0.0;
            held[index] = 0.0;
            cluster[index] = index;
            grounded[index] = 1'b0;
            capacitance[index] = C_BANK;
            coupling[index] = C_COUPLE_BANK;
        end
        capacitance[BUS] = C_BUS;
        capacitance[ADC] = C_ADC;
        coupling[BUS] = C_COUPLE_BUS;
        coupling[ADC] = 0.0;
        share_coupling();
        node = 0.0;
        on_node = 8'b0;
        gate = 0.0;
        vin_last = 0.0;
        t_last = 0;
        t_input = 0;
        vout = 0.0;
    end

    function automatic int banks_on();
        int count = 0;
        for (int bank = 0; bank < 8; bank++) count += on_node[bank];
        return count;
    endfunction

    function automatic logic node_grounded();
        for (int bank = 0; bank < 8; bank++)
            if (on_node[bank] && grounded[bank]) return 1'b1;
        return 1'b0;
    endfunction

    // Integrate the gm current, C dv/dt = GM gate - v / R_OUT, on the gm output and its banks.
    // Each bank hangs on the output through R_SWITCH, so the output runs ahead of its bank by
    // the signal current times R_SWITCH. One bank and the output are solved exactly, two (in
    // an overlap) by backward Euler.
    task automatic integrate_node();
        real dt, current, leak, total, step, conductance, diagonal, source, bank_part;
        real charge, settled, tau, difference;
        int count, only;
        dt = ($realtime - t_last) * 1e-12;
        t_last = $realtime;
        if (dt <= 0.0 || node_grounded()) return;
        current = GM * gate;
        leak = R_OUT > 0.0 ? 1.0 / R_OUT : 0.0;
        count = banks_on();

        if (R_SWITCH <= 0.0 || count == 0) begin
            total = C_OUTPUT + count * C_BANK;
            if (total <= 0.0) return;
            if (leak > 0.0)
                node = current / leak + (node - current / leak) * $exp(-dt * leak / total);
            else
                node += current * dt / total;
            for (int bank = 0; bank < 8; bank++)
                if (on_node[bank]) voltage[bank] = node;
            return;
        end

        if (count == 1) begin
            for (int bank = 0; bank < 8; bank++)
                if (on_node[bank]) only = bank;
            current -= node * leak;
            charge = C_OUTPUT * node + C_BANK * voltage[only] + current * dt;
            settled = current * R_SWITCH * C_BANK / (C_OUTPUT + C_BANK);
            tau = R_SWITCH * C_OUTPUT * C_BANK / (C_OUTPUT + C_BANK);
            difference = tau > 0.0 ? settled + (node - voltage[only] - settled) * $exp(-dt / tau) : settled;
            voltage[only] = (charge - C_OUTPUT * difference) / (C_OUTPUT + C_BANK);
            node = voltage[only] + difference;
            return;
        end

        conductance = 1.0 / R_SWITCH;
        while (dt > 0.0) begin
            step = dt < SUBSTEP ? dt : SUBSTEP;
            dt -= step;
            diagonal = C_OUTPUT / step + leak;
            source = C_OUTPUT / step * node + current;
            for (int bank = 0; bank < 8; bank++) begin
                if (!on_node[bank]) continue;
                bank_part = C_BANK / step + conductance;
                diagonal += conductance - conductance * conductance / bank_part;
                source += conductance * C_BANK / step * voltage[bank] / bank_part;
            end
            node = source / diagonal;
            for (int bank = 0; bank < 8; bank++)
                if (on_node[bank])
                    voltage[bank] = (C_BANK / step * voltage[bank] + conductance * node) / (C_BANK / step + conductance);
        end
    endtask

    // Coupling to the gm output. A cluster that is off the output and not held at vcm keeps its
    // charge, the sum of (C + Cc) v - Cc v_out over its members, so a step of the output moves
    // it by sum Cc dv_out / sum (C + Cc). Each node's share is set whenever the switches move.
    task automatic share_coupling();
        real coupled, total;
        logic driven;
        for (int top = 0; top < NODES; top++) begin
            if (cluster[top] != top) continue;
            coupled = 0.0;
            total = 0.0;
            driven = 1'b0;
            for (int index = 0; index < NODES; index++)
                if (cluster[index] == top) begin
                    if (grounded[index] || (index < 8 && on_node[index])) driven = 1'b1;
                    coupled += coupling[index];
                    total += capacitance[index] + coupling[index];
                end
            for (int index = 0; index < NODES; index++)
                if (cluster[index] == top) follow[index] = driven || total <= 0.0 ? 0.0 : coupled / total;
        end
    endtask

    task automatic couple(input real previous);
        if (C_COUPLE_BANK == 0.0 && C_COUPLE_BUS == 0.0) return;
        for (int index = 0; index < NODES; index++) voltage[index] += follow[index] * (node - previous);
        vout = voltage[ADC];
    endtask

    // Integrate, then move the isolated clusters by the output's step
    task automatic advance();
        real previous;
        previous = node;
        integrate_node();
        couple(previous);
    endtask

    // Charge sharing: node and banks as one capacitor
    task automatic merge_node();
        real charge, total;
        charge = C_OUTPUT * node;
        total = C_OUTPUT;
        for (int bank = 0; bank < 8; bank++)
            if (on_node[bank]) begin
                charge += C_BANK * voltage[bank];
                total += C_BANK;
            end
        if (total <= 0.0) return;
        node = charge / total;
        for (int bank = 0; bank < 8; bank++)
            if (on_node[bank]) voltage[bank] = node;
    endtask

    // Clusters of the share and sample switches
    function automatic int root(input int index);
        while (cluster[index] != index) index = cluster[index];
        return index;
    endfunction

    task automatic connect(input int first, input int second);
        int a, b;
        a = root(first);
        b = root(second);
        if (a != b) cluster[a < b ? b : a] = a < b ? a : b;
    endtask

    // The refresh set on the gm output leaves with its charge and the other joins at the reference
    task automatic swap_refresh();
        real total;
        if (node_grounded() || C_REFRESH <= 0.0) return;
        if (R_SWITCH > 0.0) begin
            node *= C_NODE / C_OUTPUT;
            return;
        end
        total = C_OUTPUT + banks_on() * C_BANK;
        node *= (total - C_REFRESH) / total;
        for (int bank = 0; bank < 8; bank++)
            if (on_node[bank]) voltage[bank] = node;
    endtask

    // Close and open switches: a reset or clear holds its nodes at vcm and leaves its residue on
    // release, every cluster shares its charge, and the gm output takes its banks
    task automatic settle();
        logic ground [NODES];
        real charge, total, previous;

        for (int index = 0; index < NODES; index++) cluster[index] = index;
        for (int bank = 0; bank < 8; bank++)
            if ((bank < 4 ? share_a_on : share_b_on) === 1'b1) connect(BUS, bank);
        if (sample_on === 1'b1) connect(BUS, ADC);
        for (int index = 0; index < NODES; index++) cluster[index] = root(index);

        for (int index = 0; index < NODES; index++) ground[index] = 1'b0;
        for (int bank = 0; bank < 8; bank++)
            ground[bank] = (bank < 4 ? reset_a_on : reset_b_on) === 1'b1;
        ground[ADC] = clear_on === 1'b1;
        for (int index = 0; index < NODES; index++)
            if (ground[index]) ground[cluster[index]] = 1'b1;

        for (int index = 0; index < NODES; index++) begin
            if (ground[cluster[index]] && !grounded[index]) held[index] = voltage[index];
            if (!ground[cluster[index]] && grounded[index])
                voltage[index] = held[index] * (index == ADC ? CLEAR_RESIDUE : RESET_RESIDUE);
        end
        for (int index = 0; index < NODES; index++) grounded[index] = ground[cluster[index]];

        // The gm output holds still while a cluster shares, so each coupling counts as capacitance
        for (int top = 0; top < NODES; top++) begin
            if (cluster[top] != top) continue;
            charge = 0.0;
            total = 0.0;
            for (int index = 0; index < NODES; index++)
                if (cluster[index] == top) begin
                    charge += (capacitance[index] + coupling[index]) * voltage[index];
                    total += capacitance[index] + coupling[index];
                end
            for (int index = 0; index < NODES; index++)
                if (cluster[index] == top) voltage[index] = grounded[index] || total <= 0.0 ? 0.0 : charge / total;
        end
        previous = node;

        // The CMFB sets swap at every integrate edge, while the bank that ends its window is on
        for (int bank = 0; bank < 8; bank++)
            if (int_on[bank] === 1'b1 && !on_node[bank]) begin
                swap_refresh();
                break;
            end

        // A bank that leaves keeps its voltage; one that joins trades charge with the output
        // through its switch in advance(), or at once where the switches are ideal
        for (int bank = 0; bank < 8; bank++) on_node[bank] = int_on[bank] === 1'b1;
        if (node_grounded()) begin
            node = 0.0;
            for (int bank = 0; bank < 8; bank++)
                if (on_node[bank]) voltage[bank] = 0.0;
        end else if (R_SWITCH <= 0.0) begin
            merge_node();
        end
        share_coupling();
        couple(previous);
        vout = voltage[ADC];
    endtask

    always @(int_on or share_a_on or share_b_on or reset_a_on or reset_b_on or sample_on or clear_on) begin
        advance();
        settle();
    end

    // AC coupling: the gate follows every input step and decays towards zero between them
    always @(vin) begin
        advance();
        if (F_HIGHPASS > 0.0)
            gate = gate * $exp(-2.0 * PI * F_HIGHPASS * ($realtime - t_input) * 1e-12) + (vin - vin_last);
        else
            gate = vin;
        vin_last = vin;
        t_input = $realtime;
    end

endmodule
