# ------------------------------------------------------------------------------
# dem_post.py  offset and gain from the dem bench's cycle averages
# ------------------------------------------------------------------------------
import sys

from ppp_meas import MeasureError, dem_line, read_figures, run_log


def main():
    try:
        fig = read_figures(run_log(), ["fbp_v", "fbn_v", "outp_v", "outn_v", "vin_v"])
        res = dem_line(fig["fbp_v"], fig["fbn_v"], fig["outp_v"], fig["outn_v"], fig["vin_v"])
    except MeasureError as exc:
        print(f"dem_post: {exc}", file=sys.stderr)
        return 1
    for name in ("offset_uv", "offset_fb_uv", "gain_err_pct", "gain_vv"):
        print(f"{name} = {res[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
