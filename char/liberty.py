from .cell import DELAY_THRESHOLD, LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS


def numbers(values):
    return ", ".join("%.6f" % v for v in values)


def table(name, template, rows, indent):
    pad = " " * indent
    lines = ['%s%s ("%s") {' % (pad, name, template),
             '%s    index_1("%s");' % (pad, numbers(SLEWS_NS)),
             '%s    index_2("%s");' % (pad, numbers(LOADS_PF)),
             '%s    values(%s);' % (pad, (", \\\n%s           " % pad).join('"%s"' % numbers(r) for r in rows)),
             "%s}" % pad]
    return lines


def header(corner, name):
    pct = lambda x: "%.1f" % (100 * x)
    volts = "%.2f" % corner.vdd
    lines = [
        'library ("%s") {' % name,
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1.0, "pf");',
        '    nom_process : 1.0;',
        '    nom_temperature : %g;' % corner.temp,
        '    nom_voltage : %s;' % volts,
        '    operating_conditions ("%s") {' % name,
        '        process : 1.0;',
        '        temperature : %g;' % corner.temp,
        '        voltage : %s;' % volts,
        '    }',
        '    default_operating_conditions : "%s";' % name,
        '    voltage_map ("VPWR", %s);' % volts,
        '    voltage_map ("VPB", %s);' % volts,
        '    voltage_map ("VGND", 0.0);',
        '    voltage_map ("VNB", 0.0);',
        '    input_threshold_pct_rise : %s;' % pct(DELAY_THRESHOLD),
        '    input_threshold_pct_fall : %s;' % pct(DELAY_THRESHOLD),
        '    output_threshold_pct_rise : %s;' % pct(DELAY_THRESHOLD),
        '    output_threshold_pct_fall : %s;' % pct(DELAY_THRESHOLD),
        '    slew_lower_threshold_pct_rise : %s;' % pct(SLEW_LOW),
        '    slew_lower_threshold_pct_fall : %s;' % pct(SLEW_LOW),
        '    slew_upper_threshold_pct_rise : %s;' % pct(SLEW_HIGH),
        '    slew_upper_threshold_pct_fall : %s;' % pct(SLEW_HIGH),
        '    slew_derate_from_library : 1.0;',
        '    default_max_transition : %g;' % SLEWS_NS[-1],
        '    lu_table_template ("chime_7x7") {',
        '        variable_1 : input_net_transition;',
        '        variable_2 : total_output_net_capacitance;',
        '        index_1 ("%s");' % numbers(SLEWS_NS),
        '        index_2 ("%s");' % numbers(LOADS_PF),
        '    }',
        '    power_lut_template ("chime_power_7x7") {',
        '        variable_1 : input_transition_time;',
        '        variable_2 : total_output_net_capacitance;',
        '        index_1 ("%s");' % numbers(SLEWS_NS),
        '        index_2 ("%s");' % numbers(LOADS_PF),
        '    }',
    ]
    return lines


def cell_group(cell, result):
    first, second = cell.inputs
    lines = ['    cell ("%s") {' % cell.name,
             '        area : %.4f;' % cell.area(),
             '        cell_leakage_power : %.6f;' % (sum(result.leakage.values()) / len(result.leakage))]
    for when, value in result.leakage.items():
        lines += ['        leakage_power () {', '            value : %.6f;' % value,
                  '            when : "%s";' % when, '        }']
    for pg, kind, bias in (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
                           ("VPB", "nwell", None), ("VNB", "pwell", None)):
        lines += ['        pg_pin ("%s") {' % pg, '            pg_type : "%s";' % kind,
                  '            voltage_name : "%s";' % pg]
        if bias:
            lines.append('            related_bias_pin : "%s";' % bias)
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append('        }')

    # State of the C-element
    lines += ['        statetable ("%s %s", "IQ") {' % (first, second),
              '            table : "H H : - : H, \\',
              '                     L L : - : L, \\',
              '                     H L : - : N, \\',
              '                     L H : - : N";',
              '        }']

    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        energy_rise, energy_fall = result.input_energy[pin]
        lines += ['        pin ("%s") {' % pin, '            direction : "input";',
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
                  '            capacitance : %.6f;' % ((rise + fall) / 2),
                  '            rise_capacitance : %.6f;' % rise, '            fall_capacitance : %.6f;' % fall,
                  '            internal_power () {',
                  '                rise_power ("scalar") { values ("%.6f"); }' % energy_rise,
                  '                fall_power ("scalar") { values ("%.6f"); }' % energy_fall,
                  '            }', '        }']

    lines += ['        pin ("%s") {' % cell.output, '            direction : "output";',
              '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
              '            state_function : "IQ";', '            internal_node : "IQ";',
              '            max_capacitance : %g;' % LOADS_PF[-1]]
    for arc in result.arcs:
        kind = "rise" if arc.direction == "rise" else "fall"
        lines += ['            internal_power () {', '                related_pin : "%s";' % arc.pin,
                  '                when : "%s";' % arc.when]
        lines += table("%s_power" % kind, "chime_power_7x7", arc.energy, 16)
        lines += ['            }']
    for arc in result.arcs:
        kind = "rise" if arc.direction == "rise" else "fall"
        lines += ['            timing () {', '                related_pin : "%s";' % arc.pin,
                  '                timing_sense : positive_unate;', '                timing_type : combinational;',
                  '                when : "%s";' % arc.when, '                sdf_cond : "%s";' % arc.when.replace("!", "~")]
        lines += table("cell_%s" % kind, "chime_7x7", arc.delay, 16)
        lines += table("%s_transition" % kind, "chime_7x7", arc.slew, 16)
        lines += ['            }']
    lines += ['        }', '    }']
    return lines


def library_text(corner, cells):
    """cells is a list of (Cell, run.Corner) pairs."""
    lines = header(corner, corner.library_name())
    for cell, result in cells:
        lines += cell_group(cell, result)
    lines.append("}")
    return "\n".join(lines) + "\n"
