# Magic types and kit limits of each MOS device the library knows. Sizes in nm.
# nfet_03v3_nvt and nfet_05v0_nvt are listed with drawn 0 for their rule
# values, but no generator draws them yet, and every generator refuses them.
# A device with a well sits in it with its tap ring, and a substrate ring
# stands outside the well.

namespace eval lepus {
    variable devices [dict create \
        nfet_01v8_lvt {
            model sky130_fd_pr__nfet_01v8_lvt gate nfetlvt diff ndiff contact ndc
            tap psubdiff tapcontact psc well {} wmin 420 lmin 150 drawn 1 tag nfet01v8lvt
        } \
        pfet_01v8_lvt {
            model sky130_fd_pr__pfet_01v8_lvt gate pfetlvt diff pdiff contact pdc
            tap nsubdiff tapcontact nsc well nwell wmin 420 lmin 350 drawn 1 tag pfet01v8lvt
        } \
        nfet_03v3_nvt {
            model sky130_fd_pr__nfet_03v3_nvt gate nnfet diff mvndiff contact mvndc
            tap mvpsubdiff tapcontact mvpsc well {} wmin 420 lmin 500 drawn 0 tag nfet03v3nvt
        } \
        nfet_05v0_nvt {
            model sky130_fd_pr__nfet_05v0_nvt gate mvnnfet diff mvndiff contact mvndc
            tap mvpsubdiff tapcontact mvpsc well {} wmin 420 lmin 900 drawn 0 tag nfet05v0nvt
        } \
    ]
}

proc lepus::device_info {device key} {
    variable devices
    return [dict get $devices $device $key]
}
