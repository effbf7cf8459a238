#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

AUTO_NET = re.compile(r'^net\d+$')


def read_lines(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip('\n')
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:].strip()
        elif raw.startswith('*+') and lines and lines[-1].startswith('.subckt'):
            lines[-1] += ' ' + raw[2:].strip()
        elif raw.startswith('**.subckt') or raw.startswith('**.ends'):
            lines.append(raw[2:])
        elif raw.strip() and not raw.startswith('*'):
            lines.append(raw.strip())
    return lines


def instance_nodes(tokens):
    if tokens[0][0] in 'Xx':
        for index, token in enumerate(tokens):
            if token.startswith('sky130_fd_pr__'):
                return tokens[1:index], tokens[index:]
        raise ValueError(f'no kit model on {tokens[0]}')
    return tokens[1:3], tokens[3:]


def parse(path):
    ports, instances, other = None, {}, []
    for line in read_lines(path):
        tokens = line.split()
        if tokens[0] == '.subckt':
            ports = tokens
        elif tokens[0] in ('.ends', '.end'):
            continue
        elif tokens[0][0] in 'XxCcRrMm':
            if tokens[0] in instances:
                raise ValueError(f'{path}: instance {tokens[0]} repeated')
            instances[tokens[0]] = instance_nodes(tokens)
        else:
            other.append(line)
    if ports is None:
        raise ValueError(f'{path}: no .subckt line')
    return ports, instances, other


def compare_lines(reference_path, new_path):
    problems = []
    ref_ports, ref_instances, ref_other = parse(reference_path)
    new_ports, new_instances, new_other = parse(new_path)
    if ref_ports != new_ports:
        problems.append(f'port line differs: {" ".join(new_ports)}')
    if sorted(ref_other) != sorted(new_other):
        problems.append('other netlist lines differ')
    if set(ref_instances) != set(new_instances):
        missing = sorted(set(ref_instances) - set(new_instances))
        extra = sorted(set(new_instances) - set(ref_instances))
        problems.append(f'instances missing {missing}, extra {extra}')
    mapping = {}
    for name in sorted(set(ref_instances) & set(new_instances)):
        ref_nodes, _ = ref_instances[name]
        new_nodes, _ = new_instances[name]
        if len(ref_nodes) != len(new_nodes):
            problems.append(f'{name}: {len(new_nodes)} nodes instead of {len(ref_nodes)}')
            continue
        for ref_node, new_node in zip(ref_nodes, new_nodes):
            if mapping.setdefault(new_node, ref_node) != ref_node:
                problems.append(f'{name}: net {new_node} stands for both {mapping[new_node]} and {ref_node}')
    for new_node, ref_node in sorted(mapping.items()):
        if not AUTO_NET.match(new_node) and new_node != ref_node:
            problems.append(f'net {new_node} is {ref_node} in the reference')
    targets = list(mapping.values())
    for ref_node in sorted(set(targets)):
        if targets.count(ref_node) > 1:
            sources = sorted(n for n, r in mapping.items() if r == ref_node)
            problems.append(f'net {ref_node} is split into {sources}')
    ref_text = sorted(' '.join([n] + nodes + rest) for n, (nodes, rest) in ref_instances.items())
    new_text = sorted(' '.join([n] + [mapping.get(v, v) for v in nodes] + rest)
                      for n, (nodes, rest) in new_instances.items())
    for line in sorted(set(ref_text) ^ set(new_text)):
        side = 'reference' if line in ref_text else 'new'
        problems.append(f'only in {side}: {line[:160]}')
    renamed = sorted(r for n, r in mapping.items() if AUTO_NET.match(n))
    return problems, len(new_instances), renamed


def netgen_subckt(source, target):
    with open(source) as handle, open(target, 'w') as out:
        for line in handle:
            if line.startswith('**.subckt ') or line.startswith('**.ends'):
                line = line[2:]
            elif line.startswith('*+ '):
                line = line[1:]
            elif line.strip() == '.end':
                continue
            out.write(line)


def compare_netgen(cell, reference_path, new_path, work, setup):
    ref = os.path.join(work, f'{cell}.reference.spice')
    new = os.path.join(work, f'{cell}.new.spice')
    report = os.path.join(work, f'{cell}.netgen.out')
    netgen_subckt(reference_path, ref)
    netgen_subckt(new_path, new)
    result = subprocess.run(['netgen', '-batch', 'lvs', f'{ref} {cell}', f'{new} {cell}', setup, report],
                            capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    with open(os.path.join(work, f'{cell}.netgen.log'), 'w') as handle:
        handle.write(log)
    text = open(report).read() if os.path.exists(report) else ''
    unique = 'Circuits match uniquely.' in text and 'Property errors were found.' not in text
    counts = re.findall(r'Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)', text)
    devices = counts[-1] if counts else ('?', '?')
    return unique and devices[0] == devices[1], devices


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('reference')
    parser.add_argument('new')
    parser.add_argument('cells', nargs='+')
    parser.add_argument('--work', default='build/compare')
    parser.add_argument('--setup', default=os.path.join(os.environ.get('PDK_ROOT', ''),
                                                         'sky130A/libs.tech/netgen/sky130A_setup.tcl'))
    args = parser.parse_args()
    if not os.path.isfile(args.setup):
        sys.exit(f'no netgen setup file at {args.setup}')
    os.makedirs(args.work, exist_ok=True)
    work = os.path.abspath(args.work)
    failed = False
    for cell in args.cells:
        reference_path = os.path.join(args.reference, f'{cell}.spice')
        new_path = os.path.join(args.new, f'{cell}.spice')
        try:
            problems, count, renamed = compare_lines(reference_path, new_path)
            matched, devices = compare_netgen(cell, os.path.abspath(reference_path), os.path.abspath(new_path),
                                              work, os.path.abspath(args.setup))
        except (OSError, ValueError) as error:
            print(f'{cell}: cannot compare ({error})')
            failed = True
            continue
        if not matched:
            problems.append(f'netgen: no unique match, devices {devices[0]} and {devices[1]} '
                            f'(see {work}/{cell}.netgen.out)')
        verdict = 'same' if not problems else 'DIFFERENT'
        print(f'{cell}: {verdict}, netgen {"unique match" if matched else "no unique match"}, '
              f'devices {devices[0]}/{devices[1]}, {count} instance lines, '
              f'{len(renamed)} nets named by xschem')
        for problem in problems:
            print(f'  {problem}')
        failed |= bool(problems)
    sys.exit(1 if failed else 0)


if __name__ == '__main__':
    main()
