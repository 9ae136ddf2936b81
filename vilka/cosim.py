"""Controller RTL inside an ngspice deck, through Verilator and d_cosim."""
import os
import shutil
import subprocess
from pathlib import Path

from vilka import spice

ROOT = Path(__file__).resolve().parent.parent
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
WRAPPER = ROOT / "benches" / "cosim" / "ctrl_cosim.sv"
RTL_DIR = ROOT / "rtl"
LIBRARY = "ctrl_cosim.so"

# d_cosim takes each bracket's first node as the vector's highest bit
INPUT_NODES = (["ctrl_d_rstn", "ctrl_d_pclk", "ctrl_d_ref", "ctrl_d_fb", "ctrl_d_phase_ok",
                "ctrl_d_ref_missing"]
               + [f"ctrl_d_n{bit}" for bit in range(4, -1, -1)]
               + [f"ctrl_d_b{bit}" for bit in range(4, -1, -1)]
               + [f"ctrl_d_i{bit}" for bit in range(3, -1, -1)])
OUTPUT_NETS = (["ctrl_lock"] + [f"p{bit}" for bit in range(3, -1, -1)]
               + [f"icp{bit}" for bit in range(3, -1, -1)]
               + [f"band{bit}" for bit in range(4, -1, -1)])
RESET_RELEASE = 2e-9
PCLK_HZ = 100e6
# The wrapper's register writes run on a 1 GHz pclk until CONFIG_END and on PCLK_HZ after
# it, so that the codes reach the core 27.6 to 29.8 ns after reset at N = 20 (with the
# reference's phase against pclk, 30.8 to 33.0 ns when NDIV is written) instead of about
# 155 ns. CONFIG_END lies past the second handshake into the reference domain.
CONFIG_PCLK_HZ = 1e9
CONFIG_END = 40e-9


class CosimError(RuntimeError):
    pass


def libraries(folder):
    return sorted(set(folder.glob("*.so")) | set(folder.glob(".so")))


def build(run_dir):
    """Build the wrapper and the controller into run_dir/ctrl_cosim.so with vlnggen."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} not found on PATH")
    if not VLNGGEN.exists():
        raise CosimError(f"{VLNGGEN} not found")

    # vlnggen stops on leftover headers, and names the library after a .v source,
    # so with .sv sources alone it writes a bare ".so"
    for path in run_dir.glob("*.h"):
        path.unlink()
    for path in libraries(run_dir):
        path.unlink()
    for path in run_dir.glob("*obj_dir"):
        shutil.rmtree(path)

    spice.spiceinit(run_dir)
    sources = [str(WRAPPER)] + [str(path) for path in sorted(RTL_DIR.glob("*.sv"))]
    command = ["ngspice", "-b", str(VLNGGEN), "--", "--build-jobs", "1", f"-I{RTL_DIR}",
               "--top-module", "ctrl_cosim", *sources]
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run_dir), OMP_NUM_THREADS="1",
               MAKEFLAGS="")
    result = subprocess.run(command, cwd=run_dir, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "vlnggen.log").write_text(log)
    built = libraries(run_dir)
    if result.returncode != 0 or "%Error" in log or len(built) != 1:
        tail = "\n".join(log.splitlines()[-15:])
        raise CosimError(f"vlnggen failed in {run_dir} (see vlnggen.log):\n{tail}")
    library = run_dir / LIBRARY
    built[0].replace(library)
    return library


def deck_lines(so_path, band, icp, n):
    """ngspice lines that put the controller, preset to band, icp and n, into a deck."""
    if not 0 <= band <= 31:
        raise ValueError(f"band {band} outside 0..31")
    if not 4 <= icp <= 15:
        raise ValueError(f"icp code {icp} outside 4..15")
    if not 16 <= n <= 24:
        raise ValueError(f"N {n} outside 16..24")

    presets = ([(n >> bit) & 1 for bit in range(4, -1, -1)]
               + [(band >> bit) & 1 for bit in range(4, -1, -1)]
               + [(icp >> bit) & 1 for bit in range(3, -1, -1)])
    analog_in = (["ctrl_rstn", "ref", "fb", "phase_ok", "ref_missing"]
                 + ["ctrl_high" if bit else "0" for bit in presets])
    digital_in = [node for node in INPUT_NODES if node != "ctrl_d_pclk"]
    digital_out = [f"ctrl_d_{net}" for net in OUTPUT_NETS]
    release = RESET_RELEASE
    return "\n".join([
        "* controller: presets written over APB right after reset, with both overrides set",
        "vctrl_high ctrl_high 0 {vdd}",
        f"vctrl_rstn ctrl_rstn 0 pwl(0 0 {release:.4g} 0 {release + 20e-12:.4g} {{vdd}})",
        f"vctrl_rate ctrl_rate 0 pwl(0 1 {CONFIG_END:.4g} 1 {CONFIG_END + 20e-12:.4g} 0)",
        "actrl_pclk ctrl_rate ctrl_d_pclk ctrl_pclk",
        f".model ctrl_pclk d_osc cntl_array=[0 1] freq_array=[{PCLK_HZ:.4g} {CONFIG_PCLK_HZ:.4g}]"
        " rise_delay=1p fall_delay=1p",
        f"actrl_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] ctrl_adc",
        ".model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"actrl [{' '.join(INPUT_NODES)}] [{' '.join(digital_out)}] ctrl_model",
        f'.model ctrl_model d_cosim simulation="{Path(so_path).resolve()}" delay=1p',
        f"actrl_out [{' '.join(digital_out)}] [{' '.join(OUTPUT_NETS)}] ctrl_dac",
        ".model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
        " t_rise=20p t_fall=20p",
    ]) + "\n"
