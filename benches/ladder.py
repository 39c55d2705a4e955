import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import ROOT, figures

MODELS = '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models'
STDCELLS = '$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'
CONFIG = os.path.join(ROOT, 'signoff', 'hublume.toml')
CELLS = {'offset': ['comparator', 'top_switch'], 'trim': ['comparator']}
SETTINGS = {
    'signoff': [],
    'tight': ['--option', 'reltol=1e-6', '--ceiling-divider', '4'],
}


def load_config():
    with open(CONFIG, 'rb') as handle:
        return tomllib.load(handle)


def signoff_options(config):
    """The configuration's simulator options, its variables put in."""
    options = config['spice']['options']
    for name, value in config.get('vars', {}).items():
        options = options.replace('$' + name, str(value))
    return options


def header(temp, seed, options):
    """The sign-off header of one sample, or of the corner's nominal run for seed 'nominal'."""
    models = os.path.expandvars(MODELS)
    variant = '' if seed == 'nominal' else '_mismatch'
    return '\n'.join([
        '* slow temp=%s %s' % (temp, seed if seed == 'nominal' else 'sample %s' % seed),
        '.lib %s/cornerMOSlv.lib mos_ss%s' % (models, variant),
        '.lib %s/cornerMOShv.lib mos_ss%s' % (models, variant),
        '.lib %s/cornerRES.lib res_wcs%s' % (models, variant),
        '.lib %s/cornerCAP.lib cap_wcs%s' % (models, variant),
        '.lib %s/cornerHBT.lib hbt_wcs%s' % (models, variant),
        '.lib %s/cornerDIO.lib dio_ss' % models,
        '.option seed=%s %s' % (1 if seed == 'nominal' else seed, options),
        '.temp %s' % temp,
        '.param vdd=1.0', '.param vddd=1.0', '.param vref=0.8', '.param vcm=0.65', ''])


def netlists(config):
    """The netlist that sign-off simulates for each cell: its extraction where the configuration names one."""
    paths = {cell: os.path.join(ROOT, config['library']['schematic'].format(cell=cell))
             for cell in config['library']['cells']}
    for cell in config.get('cell', []):
        if 'extracted' in cell:
            paths[cell['name']] = os.path.join(ROOT, cell['extracted'])
    return paths


def run(bench, setting, temp, seed, out, paths, options):
    folder = os.path.join(out, bench, setting, 'temp_%s_%s' % (temp, seed if seed == 'nominal' else 'sample_%s' % seed))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, 'header.spice'), 'w') as handle:
        handle.write(header(temp, seed, options))
    with open(os.path.join(folder, 'cells.spice'), 'w') as handle:
        for cell in CELLS[bench]:
            handle.write('* %s\n' % os.path.relpath(paths[cell], ROOT))
            with open(paths[cell]) as source:
                handle.write(source.read() + '\n')
        handle.write('.include %s\n' % os.path.expandvars(STDCELLS))
    # the kit's own spiceinit loads its compiled device models
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_SEED='' if seed == 'nominal' else str(seed),
                       PDK='ihp-sg13g2',
                       SPICE_USERINIT_DIR=os.path.expandvars('$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice'),
                       SIGNOFF_HEADER=os.path.join(folder, 'header.spice'),
                       SIGNOFF_NETLIST=os.path.join(folder, 'cells.spice'))
    result = subprocess.run([sys.executable, os.path.join(ROOT, 'benches', bench + '.py')] + SETTINGS[setting],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, 'bench.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    return bench, setting, temp, seed, result.returncode, figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description='one bench at slow under sign-off and tightened settings')
    parser.add_argument('bench', choices=sorted(CELLS))
    parser.add_argument('--temps', default='0,70')
    parser.add_argument('--seeds', default='14,19', help='samples, and nominal for the corner\'s own run')
    parser.add_argument('--settings', default='signoff,tight')
    parser.add_argument('-j', type=int, default=2)
    parser.add_argument('--out', default=os.path.join(ROOT, 'build', 'ladder'), type=os.path.abspath)
    arguments = parser.parse_args()

    config = load_config()
    options = signoff_options(config)
    if '$' in options:
        print('ladder: %s has a variable that [vars] does not set' % options)
        return 1
    paths = netlists(config)
    missing = [paths[cell] for cell in CELLS[arguments.bench] if not os.path.exists(paths[cell])]
    if missing:
        print('ladder: %s missing, run make all' % ', '.join(missing))
        return 1
    print('netlists: %s' % ', '.join(os.path.relpath(paths[cell], ROOT) for cell in CELLS[arguments.bench]))
    print('options: %s' % options)
    jobs = [(arguments.bench, setting, temp, seed, arguments.out, paths, options)
            for temp in arguments.temps.split(',') for seed in arguments.seeds.split(',')
            for setting in arguments.settings.split(',')]
    with ThreadPoolExecutor(arguments.j) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    failed = 0
    for bench, setting, temp, seed, status, values in results:
        shown = ' '.join('%s=%s' % (name, value) for name, value in values.items())
        print('%s %s temp=%s sample=%s exit=%d %s' % (bench, setting, temp, seed, status, shown))
        failed += status != 0
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
