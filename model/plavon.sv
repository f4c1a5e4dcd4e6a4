`timescale 1ns / 1fs

// Real-number model of the Plavon oscillator. Each ramp lasts tau_RC (1 - VS/VB) + TCMP + TRST, and CLK
// toggles at its end. VS is what C1 holds once C2 has shared its charge after the reset, and C2 starts
// empty and collects the leakage charge of every ramp. The parameters come from PARAMS, one set a corner,
// each a quadratic in temperature at the two supply ends and linear in supply between them.
module plavon_model #(
    parameter PARAMS = "model/plavon_tt.params",
    parameter real TEMP = 27.0,
    parameter real VDD = 1.2,
    parameter real LEAK_SCALE = 1.0
) (
    input  logic EN,
    output logic CLK
);

    localparam int NAMES = 8;

    string NAME [NAMES];

    real vdd_end [2];
    real coeff [NAMES][2][3];
    real vb, tau_rc, tcmp, trst, vres, c1, c2, ileak;
    real vs, v2, t_ramp;
    bit  ramp_done;
    event halt;

    // quadratic in TEMP - 27 C at each supply end, then linear in VDD
    function automatic real at_corner(int index);
        real t, ends [2];
        t = TEMP - 27.0;
        for (int e = 0; e < 2; e++)
            ends[e] = coeff[index][e][0] + t * (coeff[index][e][1] + t * coeff[index][e][2]);
        return ends[0] + (ends[1] - ends[0]) * (VDD - vdd_end[0]) / (vdd_end[1] - vdd_end[0]);
    endfunction

    // PARAMS: '#' comments, then lines of "name vdd c0 c1 c2"
    task automatic read_params();
        int fd, found, index, side;
        string line, name;
        real vdd, c0, c1_, c2_;
        bit seen [NAMES][2];
        NAME = '{"vb", "tau_rc", "tcmp", "trst", "vres", "c1", "c2", "ln_ileak"};
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "plavon_model: cannot open %s", PARAMS);
        vdd_end[0] = 0.0;
        vdd_end[1] = 0.0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            found = $sscanf(line, "%s %f %f %f %f", name, vdd, c0, c1_, c2_);
            if (found != 5) $fatal(1, "plavon_model: %s: unreadable line: %s", PARAMS, line);
            index = -1;
            for (int n = 0; n < NAMES; n++) if (name == NAME[n]) index = n;
            if (index < 0) $fatal(1, "plavon_model: %s: unknown parameter %s", PARAMS, name);
            if (vdd_end[0] == 0.0 || vdd == vdd_end[0]) side = 0;
            else if (vdd_end[1] == 0.0 || vdd == vdd_end[1]) side = 1;
            else $fatal(1, "plavon_model: %s: a third supply %g", PARAMS, vdd);
            vdd_end[side] = vdd;
            if (seen[index][side]) $fatal(1, "plavon_model: %s: %s twice at %g V", PARAMS, name, vdd);
            seen[index][side] = 1;
            coeff[index][side][0] = c0;
            coeff[index][side][1] = c1_;
            coeff[index][side][2] = c2_;
        end
        $fclose(fd);
        for (int n = 0; n < NAMES; n++)
            for (int e = 0; e < 2; e++)
                if (!seen[n][e]) $fatal(1, "plavon_model: %s: %s missing at a supply end", PARAMS, NAME[n]);
        if (vdd_end[1] <= vdd_end[0]) $fatal(1, "plavon_model: %s: supply ends out of order", PARAMS);
    endtask

    initial begin
        read_params();
        vb = at_corner(0);
        tau_rc = at_corner(1);
        tcmp = at_corner(2);
        trst = at_corner(3);
        vres = at_corner(4);
        c1 = at_corner(5);
        c2 = at_corner(6);
        ileak = LEAK_SCALE * $exp(at_corner(7));
    end

    initial CLK = 1'b0;

    // EN low stops the oscillator at once while CLK is low, and only after CLK has fallen while it is high
    always begin
        wait (EN);
        v2 = 0.0;
        while (EN || CLK) begin
            vs = (c1 * vres + c2 * v2) / (c1 + c2);
            t_ramp = tau_rc * (1.0 - vs / vb) + tcmp + trst;
            v2 = vs + ileak * t_ramp / c2;

            // Icarus ends a $fatal run only at the end of the time step, so the loop stops here to avoid
            // spinning in zero time
            if (!(t_ramp > 0.0 && t_ramp < 1.0)) begin
                $fatal(1, "plavon_model: %s: ramp time %g s at %g C, %g V", PARAMS, t_ramp, TEMP, VDD);
                @halt;
            end
            ramp_done = 1'b0;
            fork : ramp
                begin
                    #(t_ramp * 1e9) ramp_done = 1'b1;
                    disable ramp;
                end
                begin
                    wait (!EN && !CLK);
                    disable ramp;
                end
            join
            if (!ramp_done) break;
            CLK = ~CLK;
        end
    end

endmodule
