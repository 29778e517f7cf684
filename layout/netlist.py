import re

SUFFIX = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9}


def number(text):
    match = re.fullmatch(r'([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?', text.lower())
    if not match:
        raise ValueError(f'not a number: {text}')
    return float(match.group(1)) * SUFFIX.get(match.group(2) or '', 1.0)


class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets, self.params = name, model, nets, params

    def __repr__(self):
        return f'{self.name} {self.model} {" ".join(self.nets)} {self.params}'


def read(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.split('$')[0].rstrip()
            if not raw or raw.startswith('*'):
                continue
            if raw.startswith('+'):
                lines[-1] += ' ' + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == '.subckt':
                ports = [w for w in words[2:] if '=' not in w]
                defaults = dict(w.split('=') for w in words[2:] if '=' in w)
                current = subcircuits[words[1]] = (ports, defaults, [])
            elif words[0].lower() == '.ends':
                current = None
            elif current is not None:
                current[2].append(words)
    return subcircuits


def flatten(paths, top):
    subcircuits = read(paths)
    devices = []

    def walk(name, prefix, mapping, values):
        ports, defaults, body = subcircuits[name]
        scope = dict(defaults)
        scope.update(values)
        for words in body:
            if words[0][0].upper() != 'X':
                raise ValueError(f'unexpected element {words[0]}')
            nets = [w for w in words[1:] if '=' not in w]
            params = dict(w.split('=', 1) for w in words[1:] if '=' in w)
            params = {k: scope.get(v.strip('{}'), v) if v.startswith('{') else v for k, v in params.items()}
            model, nets = nets[-1], nets[:-1]
            local = [mapping.get(n, prefix + n) for n in nets]
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                walk(model, prefix + words[0] + '.', dict(zip(inner_ports, local)), params)
            else:
                devices.append(Device(prefix + words[0], model, local, params))

    ports = subcircuits[top][0]
    walk(top, '', {p: p for p in ports}, {})
    return devices
