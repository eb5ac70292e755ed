# ==============================================================================
# tian.py                 injection files for a known loop gain
# ==============================================================================


def write_injections(folder, freqs, loop):
    """tian_v.dat and tian_i.dat of a break with equal impedances on both
    sides, from which measure.tian_loop_gain gives back loop(f)."""
    v_lines = ["frequency vforward_re vforward_im vreturn_re vreturn_im"]
    i_lines = ["frequency iforward_re iforward_im ireturn_re ireturn_im"]
    for f in freqs:
        g = -2 * loop(f)
        v_return = 1 / (2 - g)
        v_forward = (g - 1) * v_return
        i_forward = g - 1
        v_lines.append(f"{f:.12e} {v_forward.real:.15e} {v_forward.imag:.15e} "
                       f"{v_return.real:.15e} {v_return.imag:.15e}")
        i_lines.append(f"{f:.12e} {i_forward.real:.15e} {i_forward.imag:.15e} 1 0")
    (folder / "tian_v.dat").write_text("\n".join(v_lines) + "\n")
    (folder / "tian_i.dat").write_text("\n".join(i_lines) + "\n")
