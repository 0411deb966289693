`timescale 1ns / 1ps

module antsubrx_rf_model (
    input  real lo_mhz,
    input  real tone_a_v,
    input  real tone_a_mhz,
    input  real tone_b_v,
    input  real tone_b_mhz,
    output real signal_v
);

    localparam int TABLE_SIZE = 1024;
    localparam int HARMONICS = 5;
    localparam int SIDEBANDS = 9;
    localparam int LOWEST_SIDEBAND = -6;
    localparam int IF_SIDEBAND = 4;
    localparam int RF_SIDEBAND = 6;
    localparam int COMPONENTS = 4;
    localparam real PI = 3.14159265358979;

    // switch conductance of one side, g(t) = sum of G[k] exp(j k w_LO t), and the 2 f_LO
    // term of g3(t), with i = g(t) u + g3(t) u^3 for the voltage u across it. The gates
    // swing in antiphase, so g(t) repeats twice per LO period and its odd harmonics are
    // only what the LO balun's own imbalance leaves; they are kept all the same
    real conductance_re [0:HARMONICS-1] = '{0.0, 0.0, 0.0, 0.0, 0.0};
    real conductance_im [0:HARMONICS-1] = '{0.0, 0.0, 0.0, 0.0, 0.0};
    real cubic_re = 0.0;
    real cubic_im = 0.0;

    // sampled responses, sorted by frequency: open-circuit differential voltage of the
    // RF network per volt of tone, and the impedances of one side (source, TIA input);
    // transimpedance is the differential output for 1 A into if_p and out of if_n
    int  table_points = 0;
    real table_mhz [0:TABLE_SIZE-1];
    real source_gain_re [0:TABLE_SIZE-1];
    real source_gain_im [0:TABLE_SIZE-1];
    real source_z_re [0:TABLE_SIZE-1];
    real source_z_im [0:TABLE_SIZE-1];
    real input_z_re [0:TABLE_SIZE-1];
    real input_z_im [0:TABLE_SIZE-1];
    real transimpedance_re [0:TABLE_SIZE-1];
    real transimpedance_im [0:TABLE_SIZE-1];

    real step_ns = 2.0;

    // output components: frequency and phasor of the differential IF output
    real component_mhz [0:COMPONENTS-1];
    real component_re [0:COMPONENTS-1];
    real component_im [0:COMPONENTS-1];
    int  components = 0;

    // conversion matrix workspace, row-major with the right-hand side in the last column
    real matrix_re [0:SIDEBANDS*(SIDEBANDS+1)-1];
    real matrix_im [0:SIDEBANDS*(SIDEBANDS+1)-1];
    real current_re [0:SIDEBANDS-1];
    real current_im [0:SIDEBANDS-1];
    real z_re [0:SIDEBANDS-1];
    real z_im [0:SIDEBANDS-1];

    // per tone: RF voltage across the switch and linear IF current
    real across_re [0:1];
    real across_im [0:1];
    real if_current_re [0:1];
    real if_current_im [0:1];

    initial signal_v = 0.0;

    // complex helpers; Icarus drops a task output bound to an array element, so every
    // output below lands in a scalar first
    task automatic multiply(input real a_re, a_im, b_re, b_im, output real c_re, c_im);
        c_re = a_re * b_re - a_im * b_im;
        c_im = a_re * b_im + a_im * b_re;
    endtask

    task automatic divide(input real a_re, a_im, b_re, b_im, output real c_re, c_im);
        real norm;
        norm = b_re * b_re + b_im * b_im;
        c_re = (a_re * b_re + a_im * b_im) / norm;
        c_im = (a_im * b_re - a_re * b_im) / norm;
    endtask

    // conductance harmonic q of f_LO, negative q as the conjugate
    task automatic conductance(input int q, output real g_re, g_im);
        if (q >= HARMONICS || q <= -HARMONICS) begin
            g_re = 0.0;
            g_im = 0.0;
        end else if (q >= 0) begin
            g_re = conductance_re[q];
            g_im = conductance_im[q];
        end else begin
            g_re = conductance_re[-q];
            g_im = -conductance_im[-q];
        end
    endtask

    // linear interpolation in the tables; a negative frequency gives the conjugate
    task automatic lookup(input int which, input real mhz, output real value_re, value_im);
        real f, weight, low_re, low_im, high_re, high_im;
        int k;
        f = (mhz < 0.0) ? -mhz : mhz;
        if (table_points < 2 || f < table_mhz[0] || f > table_mhz[table_points-1])
            $fatal(1, "antsubrx_rf_model: no response table at %0.3f MHz", f);
        k = 0;
        while (k < table_points - 2 && table_mhz[k+1] < f)
            k++;
        if (table_mhz[k+1] - table_mhz[k] > 1.0)
            $fatal(1, "antsubrx_rf_model: %0.3f MHz falls between table bands", f);
        weight = (f - table_mhz[k]) / (table_mhz[k+1] - table_mhz[k]);
        case (which)
            0: begin
                low_re = source_gain_re[k];  high_re = source_gain_re[k+1];
                low_im = source_gain_im[k];  high_im = source_gain_im[k+1];
            end
            1: begin
                low_re = source_z_re[k];  high_re = source_z_re[k+1];
                low_im = source_z_im[k];  high_im = source_z_im[k+1];
            end
            2: begin
                low_re = input_z_re[k];  high_re = input_z_re[k+1];
                low_im = input_z_im[k];  high_im = input_z_im[k+1];
            end
            default: begin
                low_re = transimpedance_re[k];  high_re = transimpedance_re[k+1];
                low_im = transimpedance_im[k];  high_im = transimpedance_im[k+1];
            end
        endcase
        value_re = low_re + weight * (high_re - low_re);
        value_im = low_im + weight * (high_im - low_im);
        if (mhz < 0.0)
            value_im = -value_im;
    endtask

    // series impedance of the switch loop on one side at one frequency
    task automatic loop_impedance(input real mhz, output real z_re, z_im);
        real s_re, s_im, x_re, x_im;
        lookup(1, mhz, s_re, s_im);
        lookup(2, mhz, x_re, x_im);
        z_re = s_re + x_re;
        z_im = s_im + x_im;
    endtask

    // Gaussian elimination with partial pivoting on the workspace
    task automatic eliminate;
        int row, column, pivot, k;
        real best, size, factor_re, factor_im, product_re, product_im, swap;
        for (column = 0; column < SIDEBANDS; column++) begin
            pivot = column;
            best = 0.0;
            for (row = column; row < SIDEBANDS; row++) begin
                size = matrix_re[row*(SIDEBANDS+1)+column] ** 2 + matrix_im[row*(SIDEBANDS+1)+column] ** 2;
                if (size > best) begin
                    best = size;
                    pivot = row;
                end
            end
            if (best == 0.0)
                $fatal(1, "antsubrx_rf_model: singular conversion matrix");
            for (k = 0; k <= SIDEBANDS; k++) begin
                swap = matrix_re[column*(SIDEBANDS+1)+k];
                matrix_re[column*(SIDEBANDS+1)+k] = matrix_re[pivot*(SIDEBANDS+1)+k];
                matrix_re[pivot*(SIDEBANDS+1)+k] = swap;
                swap = matrix_im[column*(SIDEBANDS+1)+k];
                matrix_im[column*(SIDEBANDS+1)+k] = matrix_im[pivot*(SIDEBANDS+1)+k];
                matrix_im[pivot*(SIDEBANDS+1)+k] = swap;
            end
            for (row = 0; row < SIDEBANDS; row++) begin
                if (row != column) begin
                    divide(matrix_re[row*(SIDEBANDS+1)+column], matrix_im[row*(SIDEBANDS+1)+column],
                           matrix_re[column*(SIDEBANDS+1)+column], matrix_im[column*(SIDEBANDS+1)+column],
                           factor_re, factor_im);
                    for (k = column; k <= SIDEBANDS; k++) begin
                        multiply(factor_re, factor_im,
                                 matrix_re[column*(SIDEBANDS+1)+k], matrix_im[column*(SIDEBANDS+1)+k],
                                 product_re, product_im);
                        matrix_re[row*(SIDEBANDS+1)+k] -= product_re;
                        matrix_im[row*(SIDEBANDS+1)+k] -= product_im;
                    end
                end
            end
        end
        for (row = 0; row < SIDEBANDS; row++) begin
            divide(matrix_re[row*(SIDEBANDS+1)+SIDEBANDS], matrix_im[row*(SIDEBANDS+1)+SIDEBANDS],
                   matrix_re[row*(SIDEBANDS+1)+row], matrix_im[row*(SIDEBANDS+1)+row],
                   product_re, product_im);
            current_re[row] = product_re;
            current_im[row] = product_im;
        end
    endtask

    // one tone through the conversion matrix (1 + G Z) I = G V, sidebands f_RF + n f_LO
    task automatic convert(input int tone, input real amplitude_v, input real rf_mhz);
        real v_re, v_im, g_re, g_im, product_re, product_im;
        int m, n;
        for (n = 0; n < SIDEBANDS; n++) begin
            loop_impedance(rf_mhz + lo_mhz * (n + LOWEST_SIDEBAND), product_re, product_im);
            z_re[n] = product_re;
            z_im[n] = product_im;
        end

        // the source drives only the tone; one side sees half the differential voltage
        lookup(0, rf_mhz, v_re, v_im);
        v_re = v_re * amplitude_v / 2.0;
        v_im = v_im * amplitude_v / 2.0;

        for (m = 0; m < SIDEBANDS; m++) begin
            for (n = 0; n < SIDEBANDS; n++) begin
                conductance(m - n, g_re, g_im);
                multiply(g_re, g_im, z_re[n], z_im[n], product_re, product_im);
                matrix_re[m*(SIDEBANDS+1)+n] = product_re + ((m == n) ? 1.0 : 0.0);
                matrix_im[m*(SIDEBANDS+1)+n] = product_im;
            end
            conductance(m - RF_SIDEBAND, g_re, g_im);
            multiply(g_re, g_im, v_re, v_im, product_re, product_im);
            matrix_re[m*(SIDEBANDS+1)+SIDEBANDS] = product_re;
            matrix_im[m*(SIDEBANDS+1)+SIDEBANDS] = product_im;
        end
        eliminate;

        multiply(z_re[RF_SIDEBAND], z_im[RF_SIDEBAND], current_re[RF_SIDEBAND], current_im[RF_SIDEBAND],
                 product_re, product_im);
        across_re[tone] = v_re - product_re;
        across_im[tone] = v_im - product_im;
        if_current_re[tone] = current_re[IF_SIDEBAND];
        if_current_im[tone] = current_im[IF_SIDEBAND];
    endtask

    // IF current of the third-order term, from the near-RF part of u^3 at rf_mhz, carried
    // round the switch loop, which shunts it by the average conductance
    task automatic add_component(input real rf_mhz, input real current_re_in, current_im_in,
                                 input real cubic_part_re, cubic_part_im);
        real if_mhz, i_re, i_im, z_re, z_im, d_re, d_im, t_re, t_im, out_re, out_im;
        if_mhz = rf_mhz - 2.0 * lo_mhz;
        multiply(cubic_re, -cubic_im, cubic_part_re, cubic_part_im, i_re, i_im);
        loop_impedance(if_mhz, z_re, z_im);
        divide(i_re, i_im, 1.0 + conductance_re[0] * z_re, conductance_re[0] * z_im, i_re, i_im);
        i_re += current_re_in;
        i_im += current_im_in;
        lookup(3, if_mhz, t_re, t_im);
        multiply(t_re, t_im, i_re, i_im, out_re, out_im);
        component_mhz[components] = if_mhz;
        component_re[components] = out_re;
        component_im[components] = out_im;
        components++;
    endtask

    task automatic build;
        real a2, b2, c_re, c_im, s_re, s_im;
        components = 0;
        if (lo_mhz <= 0.0 || (tone_a_v == 0.0 && tone_b_v == 0.0))
            return;
        if (tone_a_v != 0.0)
            convert(0, tone_a_v, tone_a_mhz);
        else begin
            across_re[0] = 0.0;  across_im[0] = 0.0;
            if_current_re[0] = 0.0;  if_current_im[0] = 0.0;
        end
        if (tone_b_v != 0.0)
            convert(1, tone_b_v, tone_b_mhz);
        else begin
            across_re[1] = 0.0;  across_im[1] = 0.0;
            if_current_re[1] = 0.0;  if_current_im[1] = 0.0;
        end
        a2 = across_re[0] ** 2 + across_im[0] ** 2;
        b2 = across_re[1] ** 2 + across_im[1] ** 2;

        // fundamentals with their own compression
        if (tone_a_v != 0.0)
            add_component(tone_a_mhz, if_current_re[0], if_current_im[0],
                          0.75 * (a2 + 2.0 * b2) * across_re[0], 0.75 * (a2 + 2.0 * b2) * across_im[0]);
        if (tone_b_v != 0.0)
            add_component(tone_b_mhz, if_current_re[1], if_current_im[1],
                          0.75 * (b2 + 2.0 * a2) * across_re[1], 0.75 * (b2 + 2.0 * a2) * across_im[1]);

        // third-order products at 2 f_a - f_b and 2 f_b - f_a
        if (tone_a_v != 0.0 && tone_b_v != 0.0) begin
            multiply(across_re[0], across_im[0], across_re[0], across_im[0], s_re, s_im);
            multiply(s_re, s_im, across_re[1], -across_im[1], c_re, c_im);
            add_component(2.0 * tone_a_mhz - tone_b_mhz, 0.0, 0.0, 0.75 * c_re, 0.75 * c_im);
            multiply(across_re[1], across_im[1], across_re[1], across_im[1], s_re, s_im);
            multiply(s_re, s_im, across_re[0], -across_im[0], c_re, c_im);
            add_component(2.0 * tone_b_mhz - tone_a_mhz, 0.0, 0.0, 0.75 * c_re, 0.75 * c_im);
        end
    endtask

    function automatic real waveform(input real at_ns);
        real sum, phase;
        sum = 0.0;
        for (int c = 0; c < components; c++) begin
            phase = 2.0 * PI * component_mhz[c] * at_ns * 1.0e-3;
            sum += component_re[c] * $cos(phase) - component_im[c] * $sin(phase);
        end
        waveform = sum;
    endfunction

    always @(lo_mhz or tone_a_v or tone_a_mhz or tone_b_v or tone_b_mhz) begin
        build;
        signal_v = waveform($realtime);
    end

    // time steps only while a tone is on, so a silent RF port costs no events
    initial forever begin
        wait (components > 0);
        #(step_ns);
        signal_v = waveform($realtime);
    end

endmodule
