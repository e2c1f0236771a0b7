# Re-run the writer's greedy row pick (src/table.rs select_rows, src/waveform.rs reduce_tracks) on the
# transistor edges of one configuration, with and without the VDDIO current tracks and with and without
# the thousandth merge, and print the worst voltage and current errors.
import os, sys, re, numpy as np
B = os.environ.get('BUILD', 'build')
SWING_FROM_REPORT=None
def edges(model,fx,kind):
    out=[]
    for corner in ['tt','ss','ff']:
        deck=open(f'{B}/runs/{model}/{corner}/deck.sp').read()
        delay,tr,width=[float(v) for v in re.findall(r'alter @vout\[pulse\] = \[ 0 [1-9]\S+ (\S+) (\S+) \S+ (\S+)',deck)[0]]
        window=width+tr
        frm=delay+tr/2+(0 if kind=='Rising' else window)
        until=delay+window if kind=='Rising' else delay+2*window
        f=f'{B}/runs/{model}/{corner}/edges_{fx}.txt'; hdr=open(f).readline().split(); D=np.loadtxt(f,skiprows=1)
        T=D[:,0]; V=D[:,hdr.index('v(pad)')]; I=-sum(D[:,hdr.index(f'i({n})')] for n in ['vvddio','vvddio_q','vvdda','vvswitch'])
        t=[0.0]; v=[np.interp(frm,T,V)]; i=[np.interp(frm,T,I)]
        for k in range(len(T)):
            if frm<T[k]<=until and T[k]-frm>t[-1]:
                t.append(T[k]-frm); v.append(V[k]); i.append(I[k])
        t=np.array(t); v=np.array(v); i=np.array(i)
        swing=abs(v[-1]-v[0])
        out.append((t,v,i,swing))
    return out
def gather(owns,ends,rel):
    entries=[(x,None) for x in ends]+[(x,(tr,k)) for tr,o in enumerate(owns) for k,x in enumerate(o)]
    entries.sort(key=lambda e:e[0])
    tol=1e-6*(entries[-1][0]-entries[0][0])
    x=[];rep_end=[];gs=-np.inf;groups=[np.zeros(len(o),int) for o in owns];end_rows=[]
    for val,own in entries:
        if not x or val-gs>max(tol,rel*abs(gs)):
            x.append(val); rep_end.append(own is None); gs=val
        elif own is None and not rep_end[-1]:
            x[-1]=val; rep_end[-1]=True
        g=len(x)-1
        if own is None: end_rows.append(g)
        else: groups[own[0]][own[1]]=g
    return np.array(x),sorted(set(end_rows)),groups
def run(model,fx,kind,with_current,rel,t_end,max_rows=100):
    E=edges(model,fx,kind)
    inside=[np.where((e[0]>=0)&(e[0]<=t_end))[0] for e in E]
    owns=[E[c][0][inside[c]] for c in range(3)]
    x,ends,groups=gather(owns,[0.0,t_end],rel)
    tracks=[]
    for c in range(3):
        t,v,i,sw=E[c]
        tracks.append((np.interp(x,t,v),t[inside[c]],v[inside[c]],groups[c],sw))
    if with_current:
        for c in range(3):
            t,v,i,sw=E[c]
            tracks.append((np.interp(x,t,i),t[inside[c]],i[inside[c]],groups[c],max(np.abs(i[inside[c]]).max(),1e-4)))
    chosen=np.zeros(len(x),bool); chosen[ends]=True
    while True:
        rows=np.where(chosen)[0]; xr=x[rows]
        worst=[];best=(0,None)
        for vals,sx,sy,grp,scale in tracks:
            err=np.abs(np.interp(sx,xr,vals[rows])-sy)/scale*100
            worst.append(err.max())
            free=~chosen[grp]
            if free.any():
                k=np.argmax(np.where(free,err,-1))
                if err[k]>best[0]: best=(err[k],grp[k])
        if best[1] is None or len(rows)>=max_rows: return worst,len(rows)
        chosen[best[1]]=True
if __name__=='__main__':
    model,fx,kind,t_end=sys.argv[1],sys.argv[2],sys.argv[3],float(sys.argv[4])
    for with_current,rel,label in [(True,1e-3,'as built: V and I tracks, thousandth merge'),(False,1e-3,'V tracks only, thousandth merge'),(True,1e-6,'V and I tracks, no thousandth merge')]:
        w,n=run(model,fx,kind,with_current,rel,t_end)
        print(f'{model} {fx} {kind} {label:45s} rows {n}  V worst % swing (typ min max) '+' '.join('%.3f'%a for a in w[:3])+('   I worst % '+' '.join('%.3f'%a for a in w[3:]) if with_current else ''))
