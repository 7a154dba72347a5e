import re
import sys

from PySpice.Spice.NgSpice.Shared import NgSpiceCommandError, NgSpiceShared, ffi, ffi_string_utf8
from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator
from charlib.characterizer.run import main

# PySpice 1.5 from PyPI keeps the '.meas' results that ngspice prints but does
# not return them with the analysis, which CharLib 1.0.0 reads by name. They are
# added here as plain numbers. A measurement that ngspice could not take stays
# absent, and CharLib fails on it by name.
MEASUREMENT = re.compile(
    r'^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)')

# PySpice fails a command on any line that ngspice writes to stderr except a
# warning. ngspice writes its gmin and source stepping notes there too, so a
# note is taken as the information it is.
send_char = NgSpiceShared._send_char
shared_run = NgSpiceShared.run
simulator_run = NgSpiceSharedCircuitSimulator._run


def send_char_passing_notes(message_c, ngspice_id, user_data):
    shared = ffi.from_handle(user_data)
    failed = shared._error_in_stderr
    result = send_char(message_c, ngspice_id, user_data)
    if ffi_string_utf8(message_c).startswith('stderr Note:'):
        shared._error_in_stderr = failed
    return result


def run_keeping_output(self, background=False):
    try:
        shared_run(self, background)
    except NgSpiceCommandError:
        for line in self._stderr:
            print(f'ngspice: {line}', file=sys.stderr)
        raise
    self.run_output = list(self._stdout)


def run_with_measurements(self, analysis_method, *args, **kwargs):
    analysis = simulator_run(self, analysis_method, *args, **kwargs)
    for line in getattr(self.ngspice, 'run_output', []):
        found = MEASUREMENT.match(line)
        if found:
            analysis.internal_parameters[found.group(1).lower()] = float(found.group(2))
    return analysis


NgSpiceShared._send_char = staticmethod(send_char_passing_notes)
NgSpiceShared.run = run_keeping_output
NgSpiceSharedCircuitSimulator._run = run_with_measurements

if __name__ == '__main__':
    sys.exit(main())
