"""The versions of the tools a sign-off's figures depend on, each as the tool prints it: part of the key of a
committed sign-off summary (patap.report.signoff_summary), so that another simulator or extractor makes it stale."""
import re
import subprocess

from ..errors import PatapError

# the command that prints each tool's version, and the line that carries it
VERSION_COMMANDS = {
    "ngspice": (["ngspice", "-v"], r"(ngspice-\S+)"),
    "magic": (["magic", "--version"], r"^\s*(\d+\.\d+\.\d+)\s*$"),
    "netgen": (["netgen", "-batch", "quit"], r"(Netgen \S+)"),
    "klayout": (["klayout", "-v"], r"(KLayout \S+)"),
}
VERSION_QUERY_LIMIT_S = 120   # a hung tool is a failure, not a wait without end


def tool_versions() -> dict[str, str]:
    """{tool: version} of ngspice, Magic, netgen and KLayout; a tool missing, failing or printing no version is a
    one-line PatapError naming it."""
    out = {}
    for tool, (cmd, pattern) in VERSION_COMMANDS.items():
        try:
            run = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                 timeout=VERSION_QUERY_LIMIT_S)
        except FileNotFoundError:
            raise PatapError(f"{tool} is not on PATH: its version is part of a sign-off's key") from None
        except subprocess.TimeoutExpired:
            raise PatapError(f"{tool}: `{' '.join(cmd)}` did not finish") from None
        found = re.search(pattern, run.stdout + run.stderr, flags=re.M)
        if not found:
            raise PatapError(f"{tool}: `{' '.join(cmd)}` printed no version (exit {run.returncode})")
        out[tool] = found.group(1)
    return out
