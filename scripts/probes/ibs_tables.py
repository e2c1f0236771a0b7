# IBIS table reader for the probes
import re
SUF = {'T':1e12,'G':1e9,'M':1e6,'k':1e3,'m':1e-3,'u':1e-6,'n':1e-9,'p':1e-12,'f':1e-15}
def num(s):
    m = re.match(r'^([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([TGMkmunpf]?)', s)
    return float(m.group(1))*SUF.get(m.group(2),1.0)
def tables(path):
    """list of (keyword, header lines, rows) in file order"""
    out=[]; cur=None
    for line in open(path):
        s=line.rstrip('\n')
        if s.startswith('['):
            kw=s.split(']')[0]+']'
            cur=[kw,[],[]]; out.append(cur); continue
        if cur is None or s.startswith('|') or not s.strip(): continue
        parts=s.split()
        try:
            cur[2].append([num(p) for p in parts])
        except Exception:
            cur[1].append(s)
    return out
def waveforms(path):
    t=tables(path); res=[]
    for k,(kw,hdr,rows) in enumerate(t):
        if kw in ('[Rising Waveform]','[Falling Waveform]'):
            comp=t[k+1]; assert comp[0]=='[Composite Current]'
            res.append(dict(kind=kw,hdr=hdr,rows=rows,comp=comp[2]))
    return res
